# Flow report cases

Excerpts of real ORFS reports of rtl/control.sv, which the flow report tests read. They were cut from the run of `signoff sim signoff/muxsampler.toml flow` on commit 4d74f38, and nothing in them was written by hand except where this page says so.

| case | content |
|---|---|
| `clean/6_finish.rpt` | the final report up to its unconstrained paths: worst setup slack 27.81 ns, worst hold slack 0.12 ns, with the worst recovery and removal paths of the group `asynchronous` |
| `clean/6_recovery_removal.rpt` | the whole recovery and removal report of flow/recovery_removal.tcl: 42 endpoints in each of its four sections, worst recovery slack 97.94 ns (slow), worst removal slack 0.16 ns (fast) |
| `clean/5_2_route.log` | the router's lines with `DRT-0199` and `Completing 100%`, and the antenna checker's `ANT-0001` and `ANT-0002` lines, ending at 0 violations |
| `clean/5_route_drc.rpt`, `clean/drt_antennas.log` | the routing DRC and antenna reports of that run, both empty |
| `first_iteration/` | the DRC report (17 violations) and the matching router lines of the design before the reset synchroniser, with detailed routing stopped after its first iteration (`DETAILED_ROUTE_END_ITERATION=1`) |
| `no_hold_section.rpt` | `clean/6_finish.rpt` with its section `report_checks -path_delay min` deleted |
| `unparsed_slack.rpt` | `clean/6_finish.rpt` with `worst slack max 27.81` edited to `worst slack max INF` |
