# muxsampler

muxsampler is a 4:1 analog input multiplexer with a bootstrapped flip-around track-and-hold, pad protection and offset self-calibration, in IHP SG13G2 on sg13_lv devices. It feeds the 10-bit housekeeping SAR ADC of a transceiver at 10 MS/s and selects among RSSI, temperature and the I and Q baseband DC monitors. It runs from 1.08 V to 1.32 V over -40 C to 85 C, and the held output drives the 2 pF input of the SAR array.

```
 pad0 ─[pad_esd]─ in0 ─[bootswitch]─┐                          ┌──[bootswitch S_flip]──┐
 pad1 ─[pad_esd]─ in1 ─[bootswitch]─┤                          │                       │
 pad2 ─[pad_esd]─ in2 ─[bootswitch]─┼── a ──┬─[sampcap]── x ────┴─[S_sum]─ inn ─┐       │
 pad3 ─[pad_esd]─ in3 ─[bootswitch]─┘       │             │                   [amp]─────┴── out ── 2 pF
 vref ────────────────[S_cal]───────────────┘           [S_bp]─ vcm     vcm ─ inp ┘ │ ▲
                                                                                     │ [trimdac]
 clk ─[clkgen]─ phases, channel gates      [bias] ─ amp, trimdac, comparator        [comparator]─ cmp
 rst_n, sel, trim_load, cmp ─[control]─ trim, swap, cal, cal_hold, strobe_en, ch_en ◄──────┘
```

While clk is high the selected channel tracks onto plate a of the 1 pF sampling capacitor, with the summing plate x held at 0.3 V. The sample is taken when S_bp opens, before the mux switch opens. While clk is low, S_flip joins plate a to the output and the amplifier forces x back to 0.3 V, so the output equals the input plus the amplifier's trimmed offset. After reset, the control logic runs two successive-approximation searches over the trim code, with the comparator inputs swapped between them, and applies their mean. The datasheet (doc/datasheet.md) gives the ports, the timing and the figures in full. A real-number SystemVerilog model of the whole channel (model/muxsampler.sv) runs the same control logic with parameters from block simulations at each corner, and the control logic is placed and routed with the kit's OpenROAD flow (flow/).

## Results

Every row of the specification, with its figure at each corner. Only `signoff` decides whether a row is met; this table copies its figures.

The figures come from the CI run of commit c3c3f4e (`.ci/run` on a clean clone with an empty HOME). It ended SIGNOFF PASS for amp, bootswitch, comparator and sampcap, and SIGNOFF OPEN for muxsampler, whose only failure is the project's noise row, which stands in `signoff/pending`. tools/results_table.py wrote the table from that run's spec/values.csv. A range is the spread over the mismatch samples, or over the `at` settings of a row, which then appear under the corner they start from (sfdr_fast_hot and stability_fast_hot_low run from ff_cold at 85 C). The sfdr row is judged on the extracted core: bootswitch, sampcap and amp come from their layouts, and the sfdr bench withholds sfdr_db when any of them is a schematic.

| Row | Unit | Source | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt | mV | extracted core | 0.3281 |  |  |  |
| function | mV | extracted core | 0.3281 | 0.0597 | 0.4174 | 0.12 |
| sfdr | dB | extracted core | 93.1 | 82.18 | 79.21 | 85.89 |
| offset | mV | extracted core | -0.04757 to 0.1354 | -0.1299 to 0.3381 | -0.1905 to 0.3238 | -0.1207 to 0.244 |
| offset_before_trim | mV | extracted core | -0.3704 to 6.066 | -1.193 to 5.223 | -0.1999 to 5.985 | 1.29 to 7.652 |
| calibration_cycles | cycles | extracted core | 30 | 30 | 30 | 30 |
| psrr | dB | extracted core | 49.47 | 49.5 | 50.55 | 47.5 |
| crosstalk | dBc | extracted core | -83.55 | -98.42 | -86.68 | -101.6 |
| leakage | nA | extracted core | 0.4414 to 0.7111 | 0.2798 to 0.5202 | 0.2798 to 0.5202 | 0.7457 to 4.182 |
| power | mW | extracted core | 0.6995 |  |  |  |
| stability | deg | extracted core | 63.6 | 62.28 | 62.16 | 63.93 |
| startup | us | extracted core | 0.9656 | 1.058 | 1.111 | 0.9494 |
| model_agreement | dB | model against extracted core | 1.968 |  |  |  |
| model_sfdr_1024 | dB | model | 93.59 | 81.91 | 80.34 | 89.14 |
| logic_bench | errors | model and control.sv in Icarus | 0 |  |  |  |
| logic_reset | outputs | model and control.sv in Icarus | 0 |  |  |  |
| flow_setup | ns | routed logic | 27.81 |  |  |  |
| flow_hold | ns | routed logic | 0.12 |  |  |  |
| flow_violations | violations | routed logic | 0 |  |  |  |
| trim_range | mV | extracted core | 20.36 | 22.84 | 23.11 | 18.36 |
| sfdr_fast_hot | dB | extracted core |  |  |  | 84.75 |
| stability_fast_hot_low | deg | extracted core |  |  |  | 58.54 |
| channel_break | ns | extracted core | 50.18 | 50.34 | 50.23 | 50.11 |
| noise | uV | extracted core | 270.5 | 275.4 | 223.4 | 265.4 |
| model_offset | mV | model | -0.0772 |  |  |  |

The psrr figures are at the mid-scale trim code 64, which the supply rejection bench loads through trim_load. At a calibrated code away from mid-scale the rejection is lower, because the trim DAC then carries the supply ripple unequally into the two folding nodes of the amplifier.

The noise row is an estimate from `.noise`, because ngspice has no periodic noise analysis. The held sample carries 223 uV to 275 uV rms input-referred against the project's 180 uV, and the row stands open after six recorded attempts at a low-noise hold loop (Design failures, section The low-noise hold loop). Against the CI run of commit 5d67726, made before the amplifier was redrawn, supply rejection is 0.5 dB to 2.8 dB lower, crosstalk at tt is -83.6 dBc against -94.5 dBc, sfdr_fast_hot is 84.8 dB against 87.5 dB, the stability rows 0.1 to 0.4 degrees lower, and start-up up to 0.16 us longer. The first and the present amplifier schematics give the same supply rejection (49.90 dB and 49.87 dB) and crosstalk (-87.53 dBc) at tt (`signoff sim signoff/muxsampler.toml psrr --corner tt --schematic`, and crosstalk likewise), so those two moved with the extraction of the redrawn amplifier and the solver's scatter at their tolerance of 1e-3, not with the circuit. The only change to the load of the bias is the 50 ns filter on vbn inside the amplifier. No run separated its share of the start-up time.

rst_n is released through a two-flop synchroniser, which adds two falling edges to the calibration (calibration_cycles 30, against 28 before), and the flow rows now include the recovery and removal checks on the registers behind it (doc/flow.md). The benches run two cycles later to match, so the figures that depend on the exact cycles of their record moved within the solver's scatter against the CI run of commit 5a1ab41 (the run before the synchroniser): the function error at ss_cold is 0.42 mV against 0.05 mV, sfdr 0.3 dB to 0.7 dB lower or higher, and model_agreement 1.97 dB against 0.94 dB.

The source column says what each figure is simulated on: "extracted core" is the whole channel at transistor level with the drawn blocks (bootswitch, sampcap, amp, comparator) extracted from their layouts and the other blocks from their schematics with estimated wire loads, "model" the real-number model, and "routed logic" control.sv after the OpenROAD flow. doc/datasheet.md gives the same table with the curves.

## Commands

The project needs these tools on PATH: `signoff` (the sign-off command, installed on the machine), ngspice 45 with its d_cosim code model and Icarus support (`ivlng`), Icarus Verilog, Magic, Python 3 with NumPy, pytest and the klayout module (`$PYTHON_EXE` names a Python that has it), with Matplotlib for the datasheet plots (tools/plots.py), and for the logic flow OpenROAD, Yosys, KLayout and ORFS in `$FLOW_HOME`. The kit is ihp-sg13g2 under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make main` | Draws and extracts the blocks that the channel simulates, then runs the whole channel at the typical corner: calibration in d_cosim, then two held samples of each channel, and prints the figures. |
| `make ci` | Runs what CI runs: the bench check, the pytest tests, the layout rule check and `signoff run` on every configuration in `signoff/`, then prints the CPU time of the sign-off runs, the time of each bench (tools/bench_cpu.py) and `signoff/pending`. |
| `make layout` | Draws sampcap, bootswitch, amp and comparator in Magic into build/gds. |
| `make rules` | Checks LU.b and the wide-metal spacing rules on the drawn blocks with tools/layout_rules.py. |
| `make flow` | Places and routes the control logic with the stock ORFS flow into build/flow and prints its worst setup, hold, recovery and removal slack and its routing and antenna violations. |
| `make extracted` | Extracts bootswitch, amp and comparator with `signoff extract` and merges the parallel fingers of each into build/extracted/NAME.merged.spice, which the channel benches simulate. |
| `signoff sim signoff/muxsampler.toml model --corner tt` | Runs the block decks of benches/model at one corner, writes the model's parameters and runs the real-number model for 64 and 1024 held samples and one calibration. |
| `make offset-sweep` | Calibrates the model over raw offsets of -25 mV to +25 mV in tenths of a search step, at five comparator offsets (doc/model.md). |

`.ci/run` installs what CI needs and calls `make ci`. Other targets are `make logic-test` (the control testbench in Icarus), `make benches` (regenerates the decks), `make blocks` (the block decks of doc/blocks.md, outside CI), `make rc-check` (the drawn amplifier extracted with wire resistance and simulated, outside CI, described in Block benches, section Wire resistance of the amplifier), `make convergence` (the solver tolerance study of doc/convergence.md, outside CI; `python3 tools/convergence.py settle` runs its settle study), `make pictures` (the layout pictures in doc/) and `make cost` (the CPU time, time points and devices of one clock cycle at tt and ss_cold). The logic testbench around the model runs with `python3 tools/model_bench.py logic`, and the agreement of the model with the transistors with `signoff sim signoff/muxsampler.toml agreement --corner tt`.

## Simulation cost

The sfdr, calibration, leakage, power, stability, start-up and channel change benches run at reltol 3e-4, the function, supply rejection, crosstalk and trim range benches at 1e-3, and the agreement bench's transistor record at 3e-5, as the study in doc/convergence.md chose. The channel simulates the extractions of the bootswitch, the amplifier and the comparator with their parallel fingers merged, one device for each group (tools/merge_fingers.py refuses fingers that differ in anything but their count). Magic's extraction has one device a finger (448 in the amplifier, dummies included, against 47 devices in its schematic, 23 against 12 in the bootswitch). With the amplifier's fingers apart an sfdr run took 1.6 times as much CPU time and gave SFDR within 3 dB of the merged netlist, measured on the channel with its former clkgen of standard cells. The block configurations (signoff/amp.toml and the others) sign each drawn block off on Magic's own extraction.

A full-circuit clock cycle costs 1.7 s of CPU at tt and ss_cold, against 6.2 s and 6.8 s for the channel of commit 5d75727 (`make cost`, doc/convergence.md). clkgen, once 51 standard cells with long delay chains (310 transistors), is 108 hand-written transistors that set each non-overlap gap with one slow edge, which halved the time points a cycle. The comparator's logic is hand-written gates, the settle of the calibration is four cycles, and every record starts three cycles after trim_load, as the settle study of doc/convergence.md showed steady.

The CI run of commit c3c3f4e (`.ci/run` on a clean clone with an empty HOME, alone on the 8-core machine) took 1,256 s of wall time, and its sign-off runs took 6,745 s of CPU time (1.9 hours), which `.ci/run` prints, against 10,800 s allowed. On a 2-core machine the sign-off runs would take about 56 minutes. A repeat of the whole CI on commit 4ab7ade, whose code is the same apart from the reason of one pending row, gave the same table and took 7,775 s of CPU and 1,497 s of wall time, about 65 minutes on 2 cores, so the CPU time of one run moves by about 15 % with the machine's load. The run of commit 5d67726, before the noise bench, the two reset faults and the synchroniser's two cycles, took 5,598 s. `make signoff` also prints the time of each bench, its runs' first to last write. In the run of commit c3c3f4e the 24 calibration runs took 1,888 s, the five sfdr runs 866 s, the model and agreement benches 999 s, the supply rejection and crosstalk benches about 440 s each and the four noise runs 74 s (doc/convergence.md, section Budget).

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a file for each block, and muxsampler.spice, which connects them |
| layout/ | Magic Tcl scripts of the drawn blocks (sampcap, bootswitch, amp, comparator) |
| rtl/ | control.sv, its d_cosim wrapper, its own testbench and the logic testbench around the model (rtl/tb) |
| model/ | the real-number SystemVerilog model of the channel and its record testbench |
| flow/ | the ORFS configuration, timing constraints and run script of the control logic |
| benches/ | ngspice decks written by tools/gen_benches.py, block decks in benches/blocks, and the decks that give the model its parameters in benches/model |
| tools/ | the bench generator, the spectrum measurement, the layout rule check, the centroid and dummy check of the matched groups, the finger merge, the convergence study, the cycle-cost run, the time of each bench of a sign-off run, the flow report reader, the model's parameter writer and benches, and the datasheet plots |
| tests/ | pytest tests, with their inputs in tests/cases/ (among them the planted layout bugs of the matching test) and the planted faults in tests/faults/ |
| signoff/ | the channel's configuration, one configuration for each drawn block, the copy of the specification's limits, and the pending list |
| doc/ | datasheet, design review table, design failure notes, block figures, convergence study, model, logic flow, plots and layout pictures |

`signoff/pending` lists every row, part or case that is not met yet, with its figure and reason.
