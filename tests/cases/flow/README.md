# Flow report cases

Excerpts of real ORFS reports of rtl/control.sv, which the flow report tests read. They were cut from the run of `signoff sim signoff/muxsampler.toml flow --corner tt`, and nothing in them was written by hand except where this page says so.

| case | content |
|---|---|
| `clean/6_finish.rpt` | the final report up to its unconstrained paths: worst setup slack 8.61 ns (the reset bound), worst hold slack 0.13 ns |
| `clean/5_2_route.log` | the router's lines with `DRT-0199` and `Completing 100%`, and the antenna checker's `ANT-0001` and `ANT-0002` lines, ending at 0 violations |
| `clean/5_route_drc.rpt`, `clean/drt_antennas.log` | the routing DRC and antenna reports of that run, both empty |
| `first_iteration/` | the DRC report (17 violations) and the matching router lines of the same design with detailed routing stopped after its first iteration (`DETAILED_ROUTE_END_ITERATION=1`) |
| `no_hold_section.rpt` | `clean/6_finish.rpt` with its section `report_checks -path_delay min` deleted |
| `unparsed_slack.rpt` | `clean/6_finish.rpt` with `worst slack max 8.61` edited to `worst slack max INF` |
