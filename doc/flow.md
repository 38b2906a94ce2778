# Layout flow of the control logic

The control logic in `rtl/control.sv` is placed and routed by the stock OpenROAD flow (ORFS) for IHP SG13G2, installed in `$FLOW_HOME`. The flow is used as it is. The folder `flow/` only gives it the design configuration (`config.mk`), the timing constraints (`control.sdc`) and two small Tcl files that replace the platform's routing tracks and global routing layers. Every register of the design moves on the falling edge of clk, and the outputs go to clkgen and the switch drivers.

## Running the flow

To place and route the logic into `build/flow`, run:

```
make flow
```

This calls `flow/run.sh build/flow`. You can give the script any other work folder. It first deletes the ORFS folders `logs`, `objects`, `reports` and `results` in that folder, so that no report of an earlier run can be read, and then runs the default ORFS target through to `6_final.gds` on one thread. The ORFS output goes to `make.log` in the work folder. When the flow has finished, the script reads the final reports and prints three figures:

```
setup_slack_ns = 8.61
hold_slack_ns = 0.13
violations = 0
```

The script exits non-zero when `$FLOW_HOME` does not hold ORFS, when ORFS fails (it then prints the last lines of `make.log`), or when a report can't be read.

The same script is the command bench `flow` of `signoff/muxsampler.toml`, which runs it in its own folder (`$SIGNOFF_DIR`) and judges the rows flow_setup, flow_hold and flow_violations. The bench sets `no_corners`, because the flow times the standard cells at their own Liberty corners and no analog corner bears on the result. To run it while you work, use:

```
signoff sim signoff/muxsampler.toml flow --corner tt
```

The flow's own `make lvs` does not work with the installed kit, so the script never calls it.

## Timing constraints

The constraints in `flow/control.sdc` describe how the logic sits in the channel. All delays are in ns and count from the ideal edges of clk.

| Port | Constraint | Reason |
|---|---|---|
| clk | period 100, falling edge at 50 | 10 MS/s |
| cmp | input delay at most 20 after the rising edge, at least 0 | the comparator is strobed on the rising edge and read at the next falling edge |
| sel, trim_load, trim_in | input delay 0.3 to 5 after the falling edge | they are launched by registers on the falling edge |
| rst_n | at most 10 to the registers, no hold or removal check | released with no relation to clk |
| all outputs | valid 5 before the rising edge, no change before the falling edge | clkgen gates them with the track phase on the rising edge |

Every input is driven by an sg13g2_buf_4, and every output drives 10 fF. The clock uncertainty is 0.2 for setup and 0.05 for hold. Cell and net delays are derated by 5%, early and late.

## Corners and repair

The configuration sets `CORNERS = slow fast`, with `sg13g2_stdcell_slow_1p08V_125C.lib` as the slow and `sg13g2_stdcell_fast_1p32V_m40C.lib` as the fast Liberty file. Both corners are loaded in one session, so the flow repairs setup and hold at both and its final report gives the worst path over both. Repair keeps a margin of 0.1 ns on setup and on hold.

The Liberty files limit fanout to 8, and the clock tree is held to it with `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100`. The platform's routing tracks do not fit the cells' pins, so `flow/make_tracks.tcl` puts Metal1 to Metal5 on a pitch of 0.48 um in x and 0.42 um in y, and `flow/fastroute.tcl` reduces the global routing capacity of Metal2 to Metal5 by 30%. The fillers are placed after detailed routing, where the router no longer checks them, so only the plain fill cells are used and the decap cells are left out.

## How the figures are read

`tools/flow_report.py` reads the reports in `reports/ihp-sg13g2/control/base` and `logs/ihp-sg13g2/control/base` of the work folder.

| Figure | Source |
|---|---|
| setup_slack_ns | the lower of `worst slack max` and every path slack in the section `report_checks -path_delay max` of `6_finish.rpt` |
| hold_slack_ns | the lowest path slack in the section `report_checks -path_delay min` of `6_finish.rpt` |
| violations | the entries of `5_route_drc.rpt`, plus the net violations of the last antenna check in `5_2_route.log` |

The setup figure includes the bound on rst_n. The number of DRC entries must equal the router's last count in `5_2_route.log`, and `drt_antennas.log` must be empty exactly when the antenna count is zero. The reader fails with a message, and prints no figure, when a report or a section is missing, when a line that should hold a figure can't be parsed, when a path was timed at a corner other than slow or fast, or when two reports disagree. Its tests run on excerpts of a real run in `tests/cases/flow`:

```
python3 -m pytest -q tests/test_flow_report.py
```

## Results

The figures below come from `make flow`. The run took 3 minutes 11 seconds on one thread, and `signoff sim signoff/muxsampler.toml flow --corner tt` printed the same three figures.

| Result | Value |
|---|---|
| Worst setup slack | 8.61 ns, rst_n to the reset pin of code[1] against its 10 ns bound, slow corner |
| Worst setup slack on clk | 27.50 ns, cmp to trim[5], slow corner |
| Worst hold slack | 0.13 ns, code[1] to itself, fast corner |
| Routing DRC and antenna violations | 0 |
| Standard cells, fillers aside | 326, of which 42 are registers |
| Cell area | 4627 um2, 36% of the core |
| Die | 150.27 um by 150.27 um |

The detailed router needed six iterations to reach zero violations (79 after the first).
