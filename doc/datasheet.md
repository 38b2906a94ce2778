# muxsampler datasheet

muxsampler selects one of four analog inputs and holds it for a 10-bit SAR ADC at 10 MS/s. Each input passes a pad protection cell and a bootstrapped switch onto the bottom plate of a 1 pF sampling capacitor. A two-stage amplifier holds the sample by flip-around, with its inputs at a fixed 0.3 V, so only its output swings. The amplifier's offset is trimmed after every reset by a six-bit current DAC with a half-step cell, under control of a two-pass successive-approximation search that cancels the comparator's own offset. The IP is built in IHP SG13G2 on sg13_lv devices, with sg13_hv devices only in the pad clamps.

The sampling capacitor, the bootstrapped switches and the amplifier are drawn, and the channel benches simulate their extracted netlists. The other blocks are simulated from their schematics with estimated wire loads. Each figure names the run that made it and says which of the two it comes from.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| pad0 to pad3 | input | 0.3 V to 0.9 V | analog inputs (RSSI, temperature, I and Q monitors) |
| out | output | 0.3 V to 0.9 V | held output, for a 2 pF SAR array |
| vref | input | 0.6 V | reference, low impedance, used by the trim DAC, the comparator and calibration |
| vcm | input | 0.3 V | amplifier common mode, low impedance |
| clk | input | 0 to vdd | 10 MHz, high is track |
| sel[1:0] | input | 0 to vdd | channel, registered at the falling clk edge |
| rst_n | input | 0 to vdd | low resets and, on release, starts a calibration |
| trim_load | input | 0 to vdd | high at reset release restores trim_in instead of searching |
| trim_in[6:0] | input | 0 to vdd | stored trim code, in half steps |
| cal_done | output | 0 to vdd | calibration finished |
| cal_clip | output | 0 to vdd | a search ended at code 0 or 63, so the offset is outside the trim range |
| trim_out[6:0] | output | 0 to vdd | trim code in use, for storage |
| vdd, vss | supply | 1.08 V to 1.32 V | single supply |

## Operation

### Phases

The clock generator derives four phases from clk. The gaps below are the smallest values of the clkgen block runs over the four corners, which the fastest corner (ff_cold) sets.

| Phase | High | Drives |
|---|---|---|
| bp | clk high, ends first | S_bp, which holds plate x at vcm |
| trk | clk high, ends 0.5 ns or more after bp | S_fb, the selected bootstrapped switch, or S_cal while calibrating |
| hold | clk low, starts 0.5 ns or more after trk ends | S_flip, S_sum and the level-shift recharge |
| strobe | clk high during a skipped track | comparator |

The sample is taken when bp falls (bottom-plate sampling). S_bp is wide (about 250 Ohm at ss_cold), because the track current through it would otherwise move plate x by several millivolts at the sampling instant. In track the amplifier is parked in unity gain through a 40 fF level-shift capacitor that holds out near 0.6 V, so plate x stays between about 0 V and 0.6 V at the start of hold for every input. The SAR ADC should read out in the last few nanoseconds of hold; the benches take each sample 3 ns before the next rising clk edge.

### Channel selection

sel[1:0] is registered at the falling edge of clk and reaches the switches through latches that are open only in hold. A change of sel therefore takes effect at the next track, and two channels are never on together. The first sample after a change is valid, because plate a is driven again in every track.

### Calibration

You must hold rst_n low for at least 5 us after vdd reaches 1.08 V, so that the bias has started. On release, control runs this sequence.

| State | Cycles | What happens |
|---|---|---|
| settle | 8 | S_cal tracks vref, trim at mid-scale (code 64), the comparator is powered |
| search A | 12 | SAR over the six-bit code, two cycles a bit, comparator inputs straight |
| search B | 12 | the same with the comparator inputs swapped |
| run | | trim = A + B + 1 in half steps, cal_done high, channel from sel |

Every register of control moves at the falling edge of clk. In each bit the trial code is applied at a falling edge, so an ordinary hold with the new code recharges the level-shift capacitor before the next track. At the following falling edge control asserts cal_hold, the next track is skipped, and the comparator is strobed at the rising edge in the middle of the long hold. Control reads the decision at the next falling edge and applies the next trial code there. cal_done rises at the 32nd falling edge after the release of rst_n, and the first channel track follows two cycles later. With trim_load high at release, trim_in is applied at the first falling edge and cal_done rises with it.

## Electrical characteristics

The figures come from the CI run of commit fab94f9 (`.ci/run` on a clean clone, which ended SIGNOFF FAIL on one item, the crosstalk row at tt), all from the schematic. tools/results_table.py wrote the table from that run's spec/values.csv. A range is the spread over the mismatch samples, or over the `at` settings of a row. The sfdr rows have no figure because the sfdr bench withholds sfdr_db while the core is simulated from its schematic; the schematic gives sfdr_schematic_db of 85.040 dB at ff_cold, 83.685 dB at ff_cold at 85 C, 63.506 dB at ss_cold, 68.504 dB at ss_hot, 81.898 dB at tt. The crosstalk row is missing from this table: in that run the held records were written in volts with six digits, so the tt run gave 64 equal samples and no figure, and the bin 7 levels of -118 dBc to -131 dBc at the other corners were that rounding. The records are now written in nV, but a run of the crosstalk bench at tt with them still gave 64 equal samples, because meas keeps seven digits (0.1 uV at 0.6 V). The crosstalk row therefore stands in signoff/pending until the held samples are taken at a finer resolution. The rows of the model and the logic bench have no bench yet, and signoff/pending lists them. The rows of the logic flow came after that run, and their figures are given in Layout flow of the control logic.

| Row | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| function_tt | mV | 0.1279 |  |  |  |
| function | mV | 0.1279 | 0.2909 | 0.2568 | 0.0885 |
| offset | mV | -0.1972 to 0.05735 | -0.0614 to 0.2124 | -0.3949 to 0.1318 | -0.4062 to 0.1379 |
| offset_before_trim | mV | -1.593 to 3.346 | -1.051 to 3.763 | 0.143 to 4.086 | -1.636 to 3.209 |
| calibration_cycles | cycles | 32 | 32 | 32 | 32 |
| psrr | dB | 46.74 | 45.95 | 49.7 | 47.24 |
| leakage | nA | 0.02566 to 0.7182 | 0.05115 to 0.08912 | 0.05115 to 0.08912 | 0.3344 to 4.208 |
| power | mW | 0.7033 |  |  |  |
| stability | deg | 65.08 | 63.92 | 64.11 | 65.31 |
| startup | us | 0.932 | 0.9317 | 0.9519 | 0.9354 |
| trim_range | mV | 20.28 | 22.5 | 22.93 | 18.13 |
| channel_break | ns | 51.15 | 51.78 | 51.62 | 50.78 |

The spectrum of the held samples at tt and the offsets of every mismatch sample, from the same run:

![Spectrum of held samples at tt](spectrum_tt.png)

![Offset before and after calibration](offset.png)

## Layout

The sampling capacitor, the bootstrapped switch and the amplifier are drawn by the Magic scripts in layout/ from the kit's device generators (`make layout`). Each has its own sign-off configuration, which requires zero errors in the kit's DRC deck, an LVS match and one row on the block alone, simulated on its extraction: the capacitance of sampcap, the Ron change of bootswitch over 0.3 V to 0.9 V, and the phase margin of amp in unity gain with 2 pF. The amplifier's input pair is common-centroid (ABBA over BAAB) with dummy devices at both ends of each row, and its folding sinks and top mirror are interdigitated. tools/layout_rules.py also checks LU.b and the wide-metal spacing rules on each GDS (`make rules`).

| Block | Area | Row on the block alone |
|---|---|---|
| sampcap | 891 um2 | capacitance 0.90 pF to 1.10 pF over the corners |
| bootswitch | 1,088 um2 | Ron change 7.7 Ohm to 26.7 Ohm over the corners |
| amp | 9,186 um2 | phase margin 61.7 deg to 62.6 deg over the corners |

The figures come from `signoff run` on signoff/sampcap.toml, signoff/bootswitch.toml and signoff/amp.toml before the whole CI run.

![Sampling capacitor](layout_sampcap.png)

![Bootstrapped switch](layout_bootswitch.png)

![Amplifier](layout_amp.png)

## Block budgets

doc/blocks.md lists the figures of each block from its own decks (`make blocks`).
