# muxsampler datasheet

muxsampler selects one of four analog inputs and holds it for a 10-bit SAR ADC at 10 MS/s. Each input passes a pad protection cell and a bootstrapped switch onto the bottom plate of a 1 pF sampling capacitor. A two-stage amplifier holds the sample by flip-around, with its inputs at a fixed 0.3 V, so only its output swings. The amplifier's offset is trimmed after every reset by a six-bit current DAC with a half-step cell, under control of a two-pass successive-approximation search that cancels the comparator's own offset. The IP is built in IHP SG13G2 on sg13_lv devices, with sg13_hv devices only in the pad clamps.

The sampling capacitor, the bootstrapped switches, the amplifier and the comparator are drawn, and the channel benches simulate their extracted netlists. The other blocks are simulated from their schematics with estimated wire loads. A real-number SystemVerilog model of the whole channel (model/muxsampler.sv, described in doc/model.md) takes its parameters from block simulations at each corner and runs the same control logic, so you can simulate a SAR around the channel at logic speed. Each figure names the run that made it and says whether it comes from the channel's transistors, the model or the routed logic.

## Ports

| Port | Direction | Range | Description |
|---|---|---|---|
| pad0 to pad3 | input | 0.3 V to 0.9 V | analog inputs (RSSI, temperature, I and Q monitors) |
| out | output | 0.3 V to 0.9 V | held output, for a 2 pF SAR array |
| vref | input | 0.6 V | reference, low impedance, used by the trim DAC, the comparator and calibration |
| vcm | input | 0.3 V | amplifier common mode, low impedance |
| clk | input | 0 to vdd | 10 MHz, high is track |
| sel[1:0] | input | 0 to vdd | channel, registered at the falling clk edge |
| rst_n | input | 0 to vdd | low resets at once, and its release, synchronised to the falling clk edge, starts a calibration |
| trim_load | input | 0 to vdd | high at reset release restores trim_in instead of searching |
| trim_in[6:0] | input | 0 to vdd | stored trim code, in half steps |
| cal_done | output | 0 to vdd | calibration finished |
| cal_clip | output | 0 to vdd | a search ended at code 0 or 63, so the offset is outside the trim range |
| trim_out[6:0] | output | 0 to vdd | trim code in use, for storage |
| vdd, vss | supply | 1.08 V to 1.32 V | single supply |

## Timing

| Parameter | Value |
|---|---|
| clk | 10 MHz, 50 % duty; high is track, low is hold |
| sample instant | when bp falls after the falling clk edge, 0.5 ns or more before the selected switch opens |
| held output | settled for the last few nanoseconds of hold; the benches read it 3 ns before the next rising clk edge |
| sel[1:0] | registered at the falling clk edge; takes effect at the next track |
| rst_n | low for at least 5 us after vdd reaches 1.08 V; the benches release it 20 ns after a falling clk edge |
| calibration | cal_done rises at the 30th falling clk edge after rst_n rises, 2.9 us to 3.0 us at 10 MS/s |
| trim_load | sampled at the third falling edge after rst_n rises; trim_in applies and cal_done rises there |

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

You must hold rst_n low for at least 5 us after vdd reaches 1.08 V, so that the bias has started. rst_n resets every register of control at once, with or without a clock. Its release passes a two-flop synchroniser clocked on the falling edge of clk, so every register leaves reset on the same falling edge, whenever rst_n rises. On release, control runs this sequence.

| State | Cycles | What happens |
|---|---|---|
| synchroniser | 2 | the release passes the two flops, every other register still in reset |
| settle | 4 | S_cal tracks vref, trim at mid-scale (code 64), the comparator is powered |
| search A | 12 | SAR over the six-bit code, two cycles a bit, comparator inputs straight |
| search B | 12 | the same with the comparator inputs swapped |
| run | | trim = A + B + 1 in half steps, cal_done high, channel from sel |

Every register of control moves at the falling edge of clk. In each bit the trial code is applied at a falling edge, so an ordinary hold with the new code recharges the level-shift capacitor before the next track. At the following falling edge control asserts cal_hold, the next track is skipped, and the comparator is strobed at the rising edge in the middle of the long hold. Control reads the decision at the next falling edge and applies the next trial code there. cal_done rises at the 30th falling edge after the release of rst_n, and the first channel track follows two cycles later. At 10 MS/s that is 2.9 us to 3.0 us after the release, depending on where in the cycle rst_n rises (2.98 us in the calibration bench, which releases it 20 ns after a falling edge, in `signoff sim signoff/muxsampler.toml calibration --corner tt --samples 0` on commit 4d74f38). With trim_load high at release, trim_in is applied at the third falling edge and cal_done rises with it.

A release that reached the registers straight from rst_n could free them on either side of a falling edge. With trim_load high the mode could then enter run while cal_done was still held in reset, and cal_done would never rise (Design review, finding G8). The synchroniser's output is timed like any register, with recovery and removal checks at every register it releases (Layout flow of the control logic, section Timing constraints).

## Electrical characteristics

The figures come from the CI run of commit c3c3f4e (`.ci/run` on a clean clone with an empty HOME). It ended SIGNOFF PASS for amp, bootswitch, comparator and sampcap, and SIGNOFF OPEN for muxsampler, whose only failure is the project's noise row (section Noise). tools/results_table.py wrote the table from that run's spec/values.csv. A range is the spread over the mismatch samples, or over the `at` settings of a row, which then appear under the corner they start from (sfdr_fast_hot and stability_fast_hot_low run from ff_cold at 85 C). The sfdr row is judged on the extracted core: bootswitch, sampcap and amp come from their layouts, and the sfdr bench withholds sfdr_db when any of them is a schematic.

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

The source column says what each figure is simulated on. "extracted core" is the whole channel at transistor level, with bootswitch, sampcap, amp and comparator extracted from their layouts and the other blocks from their schematics with estimated wire loads. "model" is the real-number model, with parameters from block decks at the same corner. "model and control.sv in Icarus" is the logic testbench around the model, and "routed logic" is control.sv after the OpenROAD flow. A range is the spread over the mismatch samples, or over the `at` settings of a row. The function, supply rejection, crosstalk and trim range benches run at reltol 1e-3 and the others at 3e-4, which leaves about 0.03 mV of solver error in an offset figure (doc/convergence.md).

Every bench that drives the pads does so from 1 kOhm sources, so the input figures (function, sfdr, offset, crosstalk and the spectra) hold for a source impedance of 1 kOhm. The leakage row is measured on the selected pad with the clock stopped and on the other pads with it running. While the clock runs, the selected input also charges the bootstrap network of its switch in every track. At 10 MS/s and 85 C it draws an average of 386 nA to 403 nA at 0.3 V and 778 nA to 790 nA at 0.9 V over the four corners on the extracted core (`dynamic_na` of `signoff sim signoff/muxsampler.toml leakage --corner CORNER` at each corner on commit 568cce2, trim code 64). Through a higher source impedance this current moves the held value, and no figure here was simulated with one.

The psrr figures are at the mid-scale trim code 64, which the supply rejection bench loads through trim_load. A calibrated channel runs at the code that its calibration found, and at a code away from mid-scale the rejection is lower, because the trim DAC's unit sources hang from vdd and then carry the supply ripple unequally into the two folding nodes of the amplifier.

## Curves

The held spectrum at tt and at the corner with the lowest SFDR, from the sfdr bench of the same run:

![Spectrum of held samples at tt](spectrum_tt.png)

![Spectrum of held samples at the worst corner](spectrum_worst.png)

The offset before and after calibration of every mismatch sample:

![Offset before and after calibration](offset.png)

The on-resistance of the mux switch in track against its input, from the switch deck of the model bench at each corner (extracted bootswitch):

![Ron against input](ron.png)

A calibration on the model at tt, with the trim code and the held output at each cycle. The strobed holds are marked. Search A runs with the comparator inputs straight and search B with them swapped:

![Calibration sequence](calibration.png)

The model's spectrum of 1024 held samples at 497/1024 fs, tt:

![Model spectrum](model_spectrum.png)

The model's rejection of 50 mV supply ripple at the held output against the ripple frequency, tt. The model carries the small-signal transfer of the closed hold loop, which gives lower rejection than the channel's supply rejection bench (doc/model.md):

![Supply rejection on the model](psr.png)

tools/plots.py drew these from the run folder of the CI run named above (`python3 tools/plots.py build/signoff/muxsampler`).

## Noise

The noise of a held sample is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench of the channel (benches/noise.sp, the project's row `noise`) holds a copy of the channel in track and a copy in hold with DC levels on the switch gates, the drawn blocks from their extractions. It integrates the noise across Cs in track and the hold loop's noise at out from 1 kHz to 100 GHz, the whole band that the 2 pF SAR array samples, at held levels of 0.3 V, 0.6 V and 0.9 V, and takes the root-sum-square of the largest of each as the input-referred noise. The figures come from the CI run of commit c3c3f4e.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---:|---:|---:|---:|
| input-referred noise of a held sample (uV rms), row `noise` | 270.5 | 275.4 | 223.4 | 265.4 |
| SNR of a 0.6 Vpp sine against this noise alone (dB) | 57.9 | 57.7 | 59.5 | 58.1 |
| SNR with the quantization noise of a 10-bit converter over 0.6 V (dB) | 56.5 | 56.3 | 57.6 | 56.6 |
| ENOB from that SNR (bit) | 9.09 | 9.07 | 9.27 | 9.11 |

The quantization noise of a 10-bit converter over 0.6 V is 169 uV rms. The channel's noise is 1.3 to 1.6 times that, so it sets the converter's SNR, and the row of 180 uV rms is not met (Design failures, section The low-noise hold loop). The track noise is the kT/C of the 1 pF sampling capacitor, 54 uV to 68 uV. The hold loop gives the rest, 217 uV to 267 uV at out. The bench prints the ten largest device contributions to the hold noise (tools/noise_rank.py). At tt the amplifier's input pair makes 23 % of the hold noise power, and its folding sinks, top mirror and output stage, the trim DAC and S_sum the rest.

## Model and control logic

model/muxsampler.sv has the ports of the IP, with the pads, supplies and references as `real` and out as a `real` output, and runs rtl/control.sv as its logic. It reads its parameters from a file that tools/model_params.py writes from the block decks in benches/model at one corner, so you should regenerate the file at the corner you simulate (`signoff sim signoff/muxsampler.toml model --corner CORNER` leaves it in the run folder as model.params). tests/cases/model/tt.params holds the typical parameters. doc/model.md gives its equations, its parameters and its agreement with the transistors.

| Figure | tt | ss_hot | ss_cold | ff_cold | Source |
|---|---|---|---|---|---|
| SFDR, 1024 samples at 497/1024 fs (dB) | 94.9 | 79.3 | 77.7 | 91.7 | model |
| SFDR, 64 samples at 31/64 fs (dB) | 94.9 | 79.3 | 77.7 | 91.7 | model |
| offset after calibration (mV) | 0.299 | 0.028 | -0.004 | -0.061 | model |
| calibration cycles | 30 | | | | model |
| SFDR difference to the channel at tt (dB) | 2.1 | | | | model against extracted core |

The logic testbench around the model reports no failure and no unknown output after reset, and `make offset-sweep` ends every one of 3,915 calibrations within half a step of the model's balance or with cal_clip set (doc/model.md). control.sv routes with the kit's OpenROAD flow to 347 cells with no routing or antenna violation. Over the slow and fast Liberty corners with a 5 % derate, the worst setup slack is 27.81 ns, the worst hold slack 0.12 ns, the worst recovery slack of the synchronised reset 97.94 ns and its worst removal slack 0.16 ns (doc/flow.md).

The figures of the model come from the CI run named above, and those of the offset sweep from `make offset-sweep` with the typical parameters. The calibration cycles come from the record testbench with tests/cases/model/tt.params and `+calibrate` on commit 4d74f38, after the synchroniser was added. The model was not rerun at the other corners. The flow figures come from `signoff sim signoff/muxsampler.toml flow` on commit 4d74f38.

## Layout

The sampling capacitor, the bootstrapped switch, the amplifier and the comparator are drawn by the Magic scripts in layout/ from the kit's device generators (`make layout`). Each has its own sign-off configuration, which requires zero errors in the kit's DRC deck, an LVS match and one row on the block alone, simulated on its extraction: the capacitance of sampcap, the Ron change of bootswitch over 0.3 V to 0.9 V, the phase margin of amp in unity gain with 2 pF, and the decision time of the comparator for 1 mV. The amplifier's input pair, folding sinks and top mirror are common-centroid with a dummy at each end of every row, its output stage returns on a strap of its own, and its supplies run on Metal4 and Metal5 straps 1 um wide with a pin at each end (Block benches, section Layout of the amplifier). The comparator's preamplifier input pair is one row, ABBAABBA between dummies, its latch and its wiring are mirror-symmetric, inp and inm run as a pair between two vss tracks, and its analog and logic supply returns join only at the pins. A test of the drawn blocks (`tests/test_matching.py`) extracts the devices from each GDS and checks the centroids and end dummies of every matched group. tools/layout_rules.py also checks LU.b and the wide-metal spacing rules on each GDS (`make rules`).

| Block | Area | Row on the block alone |
|---|---|---|
| sampcap | 891 um2 | capacitance 0.90 pF to 1.10 pF over the corners |
| bootswitch | 1,088 um2 | Ron change 7.7 Ohm to 26.7 Ohm over the corners |
| amp | 10,838 um2 | phase margin 61.4 deg to 62.5 deg over the corners |
| comparator | 4,341 um2 | decision time for 1 mV 0.61 ns to 1.71 ns over the corners |

The figures of sampcap, bootswitch and comparator come from `signoff run` on signoff/sampcap.toml, signoff/bootswitch.toml and signoff/comparator.toml before the whole CI run. The amplifier was redrawn after that run, and its figures come from `signoff run signoff/amp.toml --only drc,lvs` and `signoff sim signoff/amp.toml amp_loop` at each corner on commit d847c75, which are not a sign-off.

![Sampling capacitor](layout_sampcap.png)

![Bootstrapped switch](layout_bootswitch.png)

![Amplifier](layout_amp.png)

![Comparator](layout_comparator.png)

## Block budgets

doc/blocks.md lists the figures of each block from its own decks (`make blocks`).
