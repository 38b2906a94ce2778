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

While clk is high the selected channel tracks onto plate a of the 1 pF sampling capacitor, with the summing plate x held at 0.3 V. The sample is taken when S_bp opens, before the mux switch opens. While clk is low, S_flip joins plate a to the output and the amplifier forces x back to 0.3 V, so the output equals the input plus the amplifier's trimmed offset. After reset, the control logic runs two successive-approximation searches over the trim code, with the comparator inputs swapped between them, and applies their mean. The datasheet (doc/datasheet.md) gives the ports, the timing and the figures in full.

## Results

Every row of the specification, with its figure at each corner, from the schematic. Only `signoff` decides whether a row is met; this table copies its figures.

RESULTS_TABLE

## Commands

The project needs these tools on PATH: `signoff` (the sign-off command, installed on the machine), ngspice 45 with its d_cosim code model and Icarus support (`ivlng`), Icarus Verilog, and Python 3 with NumPy and pytest. The kit is ihp-sg13g2 under `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of `signoff run` is a sign-off. `SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make main` | Runs the whole channel at the typical corner: calibration in d_cosim, then two held samples of each channel, and prints the figures. |
| `make ci` | Runs what CI runs: the bench check, the pytest tests and `signoff run` on every configuration in `signoff/`, then prints `signoff/pending`. |

`.ci/run` installs what CI needs and calls `make ci`. Other targets are `make logic-test` (the control testbench in Icarus), `make benches` (regenerates the decks), `make blocks` (the block decks of doc/blocks.md, outside CI) and `make cost` (the CPU time of one clock cycle).

## Simulation cost

`make cost` runs the whole channel for 4 clock cycles after its power-up and subtracts a run that stops at the first clock edge. It measured, on this project's 8-core machine while a CI run used the other cores:

| Corner | CPU time a clock cycle | CPU time of the power-up |
|---|---|---|
| tt | 8.8 s | 6.6 s |
| ss_cold | 10.2 s | 27.5 s |

A whole sign-off run simulates about 2,150 clock cycles of the full channel (24 calibrations with mismatch, 13 spectral runs of 70 to 75 cycles and the rest), so it needs about 5 to 6 hours of CPU. CI_WALL

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one hand-written subcircuit a file for each block, and muxsampler.spice, which connects them |
| rtl/ | control.sv, its d_cosim wrapper and its Icarus testbench |
| benches/ | ngspice decks written by tools/gen_benches.py |
| tools/ | the bench generator, the spectrum measurement and the cycle-cost run |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the configuration, the copy of the specification's limits, and the pending list |
| doc/ | datasheet, design review table and design failure notes |

Nothing is drawn yet, and the real-number model, the logic flow and the planted faults are not built. `signoff/pending` lists each of them and every row not met.
