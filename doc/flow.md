# Layout flow of the control logic

The control logic in `rtl/control.sv` is placed and routed by the stock OpenROAD flow (ORFS) for IHP SG13G2, installed in `$FLOW_HOME`. The flow is used as it is. The folder `flow/` only gives it the design configuration (`config.mk`), the timing constraints (`control.sdc`) two small Tcl files that replace the platform's routing tracks and global routing layers, and a Tcl file that ORFS runs after its final report to write the recovery and removal report (`recovery_removal.tcl`). Every register of the design moves on the falling edge of clk, and the outputs go to clkgen and the switch drivers. rst_n resets every register at once and is released through a two-flop synchroniser on the falling edge.

## Running the flow

To place and route the logic into `build/flow`, run:

```
make flow
```

This calls `flow/run.sh build/flow`. You can give the script any other work folder. It first deletes the ORFS folders `logs`, `objects`, `reports` and `results` in that folder, so that no report of an earlier run can be read, and then runs the default ORFS target through to `6_final.gds` on one thread. The ORFS output goes to `make.log` in the work folder. When the flow has finished, the script reads the final reports and prints five figures:

```
setup_slack_ns = 27.81
hold_slack_ns = 0.12
recovery_slack_ns = 97.94
removal_slack_ns = 0.16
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
| rst_n | none | released with no relation to clk, into the synchroniser alone |
| all outputs | valid 5 before the rising edge, no change before the falling edge | clkgen gates them with the track phase on the rising edge |

Every input is driven by an sg13g2_buf_4, and every output drives 10 fF. The clock uncertainty is 0.2 for setup and 0.05 for hold. Cell and net delays are derated by 5%, early and late.

### Reset

rst_n reaches only the reset pins of the two synchroniser flops. It has no input delay, so no check is made on it, because its release has no relation to clk and the second flop absorbs a release that falls inside the recovery window of the first. The output of the second flop is launched on the falling edge like any other register, and it drives the reset pins of the other 42 registers. OpenSTA times these pins with a recovery check against the next falling edge and a removal check against the same edge, at both corners and with the same derate and uncertainty as setup and hold. No false path and no delay bound replaces either check.

Recovery and removal checks are on by default in OpenROAD, and `recovery_removal.tcl` sets `sta::set_recovery_removal_checks_enabled 1` to keep them on. The checks fall in OpenSTA's path group `asynchronous`, so the final report's `report_checks` sections already list the worst recovery and removal path beside the worst setup and hold path. `recovery_removal.tcl` writes `6_recovery_removal.rpt` with one section for each check and corner (for example `finish removal fast`), each listing every endpoint of the group and then its worst path in full.

## Corners and repair

The configuration sets `CORNERS = slow fast`, with `sg13g2_stdcell_slow_1p08V_125C.lib` as the slow and `sg13g2_stdcell_fast_1p32V_m40C.lib` as the fast Liberty file. Both corners are loaded in one session, so the flow repairs setup and hold at both and its final report gives the worst path over both. Repair keeps a margin of 0.1 ns on setup and on hold.

The Liberty files limit fanout to 8, and the clock tree is held to it with `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100`. The platform's routing tracks do not fit the cells' pins, so `flow/make_tracks.tcl` puts Metal1 to Metal5 on a pitch of 0.48 um in x and 0.42 um in y, and `flow/fastroute.tcl` reduces the global routing capacity of Metal2 to Metal5 by 30%. The fillers are placed after detailed routing, where the router no longer checks them, so only the plain fill cells are used and the decap cells are left out.

## How the figures are read

`tools/flow_report.py` reads the reports in `reports/ihp-sg13g2/control/base` and `logs/ihp-sg13g2/control/base` of the work folder.

| Figure | Source |
|---|---|
| setup_slack_ns | the lower of `worst slack max`, every path slack in the section `report_checks -path_delay max` of `6_finish.rpt`, and recovery_slack_ns |
| hold_slack_ns | the lowest path slack in the section `report_checks -path_delay min` of `6_finish.rpt`, or removal_slack_ns where it is lower |
| recovery_slack_ns | the worst path slack of the sections `finish recovery slow` and `finish recovery fast` of `6_recovery_removal.rpt` |
| removal_slack_ns | the worst path slack of the sections `finish removal slow` and `finish removal fast` of `6_recovery_removal.rpt` |
| violations | the entries of `5_route_drc.rpt`, plus the net violations of the last antenna check in `5_2_route.log` |

The rows flow_setup and flow_hold therefore judge recovery and removal with setup and hold. Each recovery and removal section must list at least one endpoint, must be timed at its own corner, must hold only its own kind of check, and its worst path must agree with its lowest endpoint slack. The number of DRC entries must equal the router's last count in `5_2_route.log`, and `drt_antennas.log` must be empty exactly when the antenna count is zero. The reader fails with a message, and prints no figure, when a report or a section is missing, when a line that should hold a figure can't be parsed, when a path was timed at a corner other than slow or fast, or when two reports disagree. Its tests run on excerpts of a real run in `tests/cases/flow`:

```
python3 -m pytest -q tests/test_flow_report.py
```

## Results

The figures below come from `signoff sim signoff/muxsampler.toml flow --out DIR` on commit 4d74f38, the first run with the reset synchroniser. It printed the five figures above, and the rows flow_setup, flow_hold and flow_violations were met.

| Result | Value |
|---|---|
| Worst setup slack | 27.81 ns, cmp to trim[5], slow corner |
| Worst hold slack | 0.12 ns, bit_mask[5] to bit_mask[4], fast corner |
| Worst recovery slack | 97.94 ns, reset_sync[1] to the reset pin of code[1], slow corner |
| Worst removal slack | 0.16 ns, reset_sync[1] to the reset pin of count[0], fast corner |
| Recovery and removal endpoints | 42 at each check and corner |
| Routing DRC and antenna violations | 0 |
| Standard cells, fillers aside | 347, of which 44 are registers |
| Cell area | 4906 um2, 35% of the core |
| Die | 153.84 um by 153.84 um |

The detailed router needed four iterations to reach zero violations (81 after the first). Before the synchroniser, the worst setup slack was 8.61 ns on a 10 ns bound that stood in for the recovery check on rst_n, and the release reached the registers at the slow corner up to 1.07 ns apart (Design review, finding G8).
