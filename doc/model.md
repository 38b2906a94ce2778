# Real-number model

model/muxsampler.sv is a SystemVerilog model of the whole clocked channel for Icarus Verilog. It has the ports of the IP, with the pads, supply and references as `real` inputs and out as a `real` output, and it instantiates rtl/control.sv as its logic, so a SAR or system testbench sees the same calibration sequence, channel register and timing as the transistors. You can use it in place of the channel wherever a testbench needs held samples at the speed of a logic simulation.

## Parameters

The model reads one parameter file when it starts (`Params`, default `model.params`). Every figure in it comes from the block decks in benches/model, which tools/model_params.py runs at one corner and writes into that file with a comment above each parameter that says how it was measured. The model bench runs them at every corner, so the model at ss_cold has the parameters of ss_cold. A table holds five values at the input or output levels 0.3 V, 0.45 V, 0.6 V, 0.75 V and 0.9 V, and the model interpolates it with the polynomial through the five points.

| Parameter | From | Used for |
|---|---|---|
| r_pad, c_pad, c_in, r_on, c_a, c_s, r_bp | caps.sp, switch.sp | time constant of the track network with the 1 kOhm source, against the input level |
| c_s, c_x, c_sa, c_inn, c_ls | caps.sp, loop.sp | charge balance of the flip-around hold, the feedback factor and the level-shift memory |
| a0, f_unity, phase_margin | loop.sp | gain error against out, and the settling pole; phase_margin is read but not used, because the model settles with one pole and the hold has settled for at least 15 time constants when it is read |
| slew_up, slew_down | held.sp | slewing from the park level |
| v_os, trim_bit | trim.sp | amplifier offset at mid-scale and the step of each trim bit |
| v_held | held.sp | held error at DC; what offset and gain leave of it is the charge injection at each level |
| cmp_offset, cmp_kick, cmp_delay | comparator.sp, strobe.sp | comparator decision, its kick on out and its delay |
| psr_freq, psr_gain | loop.sp | supply ripple at out in hold |

held.sp runs at reltol 1e-5. At the 3e-4 of the channel benches its held errors carried about 15 uV of solver error, which curved the table and gave the model a second harmonic of -87.2 dBc at tt. At 1e-5 the curvature is 12 uV over the range and the model's SFDR is 94.9 dB (`signoff sim signoff/muxsampler.toml model --corner tt`).

## Equations

In track, plate a follows its source through one pole whose time constant is the Elmore sum of the network,

    tau(v) = R_source (c_pad(v) + c_in(v)) + r_pad c_in(v) + r_on(v) (c_a + c_s) + r_bp c_s

and the model integrates it exactly for a source that is linear over each 50 ps step. The sample is the charge of island x when S_bp opens at the falling clk edge, less the injection that v_held shows,

    Q_x = c_s (vcm - v_a) + c_x vcm - c_s v_inj(v_a)

In hold the summing node joins inn, and the output follows from charge conservation with the charge that inn kept from the end of the previous hold,

    c_s (v_inn - out) + (c_sa + c_inn) v_inn - c_ls vref = Q_x + Q_inn
    v_inn = vcm + V_os(code) - (out - 0.6) / a0(out)

so a new trim code shows the level-shift memory term k (Vos_new - Vos_old) with k = (c_sa + c_inn)/c_s, about 0.086 at tt. The output slews at slew_up or slew_down and then settles with the pole at f_unity. In track the output parks through Cls at vref + (vcm + V_os - v_inn)(1 + c_inn'/c_ls), where c_inn' is the inn side of the summing node. The comparator strobed in a skipped track decides on out - vref plus cmp_offset, with the inputs swapped as control asks, and puts cmp_kick on out, which the hold loop then removes. Supply ripple reaches out in hold through |H|^2 = flat^2 + (omega tau)^2, fitted to the psr_gain table.

psr_gain is the small-signal transfer of the closed hold loop. The ripple that is present when S_bp opens is not in it, so the model's rejection (40.6 dB at tt) is lower than the channel's.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| model | the block decks at the corner, then the model for 64 held samples at 31/64 fs, 1024 at 497/1024 fs and one calibration | model.sfdr_1024_db, model.sfdr_64_db, model.offset_mv, model.cal_cycles, model.cal_clip |
| agreement | at tt, the channel's 64-sample sfdr record with the drawn blocks extracted, and the model under the same stimulus | agreement.model_sfdr_db, agreement.extracted_sfdr_db, agreement.sfdr_delta_db |
| logic | rtl/tb/logic_tb.sv around the model with the typical parameters in tests/cases/model/tt.params | logic.failures, logic.unknown_outputs |

tools/model_bench.py runs all three. The agreement bench takes its transistor record at reltol 1e-4, because at 3e-4 a held sample wanders by about 20 uV rms (doc/convergence.md), which is near the spurs it compares.

The logic testbench first drives every logic input unknown, pulls rst_n low and counts unknown outputs of control and of the channel while every other input, the clock among them, is still unknown. It counts them again with the inputs defined and with the clock running in reset. It then releases rst_n at 13 offsets from 1.5 ns before to 1.5 ns after a falling edge, with trim_load high and low, and checks that cal_done rises only in run, that trim_out is the stored code with trim_load high, and that no output is unknown after the release. It then calibrates the model over raw amplifier offsets of -25 mV to +25 mV, at comparator offsets of 0, +/-4 mV and +/-16 mV, and checks that each final code is within one code of the model's balance and leaves a residual within half a step, unless cal_clip is set. Half a step is the larger offset change from the final code to a neighbouring 7-bit code. It also checks cal_clip at +/-40 mV, the channel register and decoder with four pads at different levels, and trim_load.

## Offset sweep

`make offset-sweep` runs the same testbench with the raw offset stepped in tenths of a search step (0.064 mV at tt). The run with tests/cases/model/tt.params made 3,915 calibrations. 2,056 of them clipped, because a raw offset past about 20 mV, or a smaller one with a 16 mV comparator offset, takes a search past the end of the range. The others left a residual of at most 0.322 mV, within half a step at the final code, with no failure. An earlier form of the check took half a step as half the mean search step (0.3195 mV) and failed six calibrations by 1 uV to 3 uV. The 7-bit step near those codes is 0.322 mV, because the upper trim bits are slightly less than binary, so the check now uses the step at the final code.

## Agreement with the transistors

The agreement row allows 3 dB between the model's SFDR and the channel's at tt. The largest spur of both is the second harmonic, near -92 dBc, so the figure depends on how well each side resolves a few microvolts. Three versions were run.

| Version | Model | Channel | Difference |
|---|---|---|---|
| held.sp one cycle a level at reltol 3e-4, the channel record at 3e-4 (model bench and CI run of commit e213f5a) | 87.2 dB | 91.0 dB | 3.8 dB |
| held.sp three cycles a level at 1e-5, the channel record at 1e-4 (`signoff sim signoff/muxsampler.toml agreement --corner tt`) | 94.9 dB | 91.4 dB | 3.4 dB |
| the same model, the channel record at 3e-5 (CI run of commit 6782d23) | 94.9 dB | 92.8 dB | 2.1 dB |

The third meets the row, and the agreement bench runs that way. The convergence study gave the channel 92.8 dB at 3e-5 against 91.0 dB at 3e-4 (doc/convergence.md). The model's second harmonic is the sum of a static part from the curvature of v_held (about -96 dBc) and a part from the slope of the track time constant with the input (+3.3 ps/V, about -96 dBc, in quadrature). The channel's spur has about 150 degrees more phase than the model's, so the two agree in size better than in shape.

Across the corners the model follows the channel's SFDR within 7 dB (CI run of commit 6782d23):

| Corner | Model, 64 samples | Model, 1024 samples | Channel, 64 samples |
|---|---|---|---|
| tt | 94.9 dB | 94.9 dB | 91.0 dB |
| ss_hot | 79.3 dB | 79.3 dB | 83.7 dB |
| ss_cold | 77.7 dB | 77.7 dB | 79.6 dB |
| ff_cold | 91.7 dB | 91.7 dB | 85.1 dB |
