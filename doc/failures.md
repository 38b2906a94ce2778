# Design failures

Each note gives what failed, its cause and the fix. The figures come from block decks and bench runs on the schematic.

## Phase gaps at ff_cold

The first clkgen used one sg13g2_dlygate4sd3_1 for each non-overlap delay. At ff_cold (1.32 V, -40 C) the gap from the early phase to the end of track was 0.35 ns, and the gap from hold falling to the early phase rising was 0.31 ns, against the 0.5 ns that bottom-plate sampling needs. The cause is that the delay cell is only about 0.3 ns at the fast corner. The fix is two delay cells in series on each delayed path. The smallest gap is then 0.54 ns at ff_cold and 1.24 ns at ss_hot.

## Channel gate gap in the transistor-level clkgen

The first sizing of the transistor-level clkgen gave 0.06 ns from the channel gate turning off to hold turning on at ff_cold, 0.36 ns from trk, and 0.25 ns from hold turning off to bp turning on, against 0.5 ns. Its long devices were 0.3 um wide and 1 um long. The hold gate waits for trk_b, but the channel gates end one stage later, behind their own 50 fF loads, so the hold delay must cover that stage as well. The fix is long devices of 0.15 um width, 1.8 um in the hold gate and 2.2 um in the early-phase gate, sized against the channel gate rather than trk. The smallest gap is then 0.63 ns at ff_cold. The same first run left 28 mV on an idle strobe at ff_cold, because the clk_b device sat next to the output in the series stack of the strobe gate. With the armed_b device next to the output it is 10 mV.

## Bootstrapped switch bottom plate below ground

In the first bootswitch the boost capacitor's bottom plate was released from ground at turn-on before the input device had pulled it up, and the charge on the gate pulled it to about -0.5 V. That forward-biased the junction and put 1.8 V across the gate of the kick device. The fix is a stacked pair gated by en that lifts the bottom plate at turn-on. The lowest bottom-plate voltage is then -11 mV at ff_cold.

## Hold step at ss_cold

At ss_cold the constant-gm reference gives about 60 % of its typical current, so the amplifier slews more slowly. The 0.3 V to 0.9 V hold step then took about 50 ns to settle to 60 uV, against 40 ns. The fix is a 2 pF cap_cmim on the folded-cascode sink node, which holds the bias of the sinks steady while the output slews. The step then settles in 38.5 ns at ss_cold.

## Simulation time of the channel benches

The first function bench took 9 min 56 s of CPU at tt for 43 clock cycles, about 14 s a cycle. Every transient was given a 0.1 ns print step, which ngspice also takes as its largest time step, so it took at least 1,000 steps a cycle whatever the activity. The fix is a 1 ns step, with the edges still resolved by the breakpoints of the sources and by truncation-error control.

## Operating point of the whole channel at ss_cold

At ss_cold the DC operating point of the whole channel did not converge: gmin stepping, source stepping and the pseudo-transient all failed, and the function and sfdr benches stopped before their first time step. Each block alone converged. The cause is the floating plates of the boost capacitors, the sampling capacitor and the level-shift capacitor, which have no DC path, together with junction leakage that is far smaller at -40 C than at 27 C. In the full circuit with clkgen in hold, the closed hold loop runs through those plates. The fix is to start every channel bench from rest with the supply ramped from zero in 1 us, and to hold rst_n low with the clock still for 5 us after the ramp, as the datasheet asks of every user. The start-up bench still reports the bias current from `.op`, which at ss_cold lands on the zero-current state because that operating point does not converge.

## Time step control with the logic in d_cosim

ngspice lowers trtol from 7 to 1 for the whole circuit as soon as an XSPICE device is present. A 6-cycle run of the channel took 87 s of CPU so, and 51 s with `xtrtol` set back to 7. The benches now set `xtrtol` back to 7 and a 5 ns largest step. A 20 ns step was faster (173 s of CPU against 235 s with a 1 ns step on the trim range bench at tt, with held samples within 5 uV), but in a whole sign-off run some runs then stopped with a time step too small during the supply ramp or at a clock edge, on the 100 pF decoupling node of vref. The benches now feed vref and vcm through 50 Ohm without that capacitor, and keep the 5 ns step. With `xtrtol` at 15 the same bench took 142 s, but a whole sign-off run then stopped with a time step too small on vref or vcm in one sfdr and two calibration runs, and the schematic SFDR fell by 3 dB to 6 dB, so 15 is not used. Trapezoidal integration ran 1.4 times faster than gear, with held samples within 16 uV, but a whole sign-off run with it stopped with a time step too small on vref in several sfdr and calibration runs, so the benches keep gear. A relative tolerance of 3e-4 would have saved another 40 %, but moved the held samples of the trim range bench by 0.1 mV, so it was not used either.

## Crosstalk rounded to nothing at tt

In the whole sign-off run the crosstalk bench at tt gave no figure: the spectrum tool refused a bin level of exactly zero. ngspice's echo printed each held sample with six digits, so 1 uV was the finest step in volts, and the bin 7 levels of -118 dBc to -131 dBc at the other corners were that rounding, not crosstalk. A record in uV about 0.6 V still showed 64 equal samples at tt. Every held record is now written in nV about 0.6 V, and the spectrum tool scales it back with `--scale 1e-9`. That did not fix it: a crosstalk run at tt still gave 64 equal samples, because meas itself keeps seven digits, 0.1 uV at 0.6 V. The crosstalk row stays pending until the samples are taken at a finer resolution, for example as differences from vref inside the measure.

## Second analysis in a deck with the logic in d_cosim

The first leakage bench with two pad cases ran the second case as a second transient after `alterparam` and `reset`. The logic did not run in it: Icarus reported that the simulation "has already run and can not be reused", and the co-simulation instance came back with no inputs and no outputs, so the second case would have measured a channel with its control outputs stuck. The cause is that a d_cosim instance runs Icarus once and can't start it again from time zero. The fix is one transient with the cases in sequence. The leakage bench stops the clock, reads the first case, then moves pads 1 to 3 to the other end of the range and restarts the clock for the second. The crosstalk bench cancels the aggressor tone at a zero crossing with a second source in series and takes its floor record in the same run.

## Second harmonic from the bottom-plate switch at ss_cold

The sfdr bench gave 63.4 dB at ss_cold on the schematic (reltol 1e-4), 68.5 dB at ss_hot and 81.8 dB at tt, all of it the second harmonic, in phase with the square of the input. A copy of the sfdr deck that also wrote plate a, plate x and the early phase (build/diag, `signoff sim` at ss_cold) showed where it is made. The pad node and plate a at the sampling instant held the second harmonic at -78 dBc and -79 dBc, the held output 3 ns and 10 ns before the next track agreed within 1.5 dB, so the hold settled. The charge on plate x at the instant S_bp opened carried -64 dBc, because x stood up to 19 mV away from vcm while the track current (1 pF times the input slope) flowed through S_bp. A 3 um wide S_bp is about 1 kOhm at ss_cold, and its resistance rises with its drain-source voltage in one direction and falls in the other, which turns the current into a square of the input slope. That also explains why the harmonic falls as fin squared and is worst where the threshold is highest. The fix is S_bp four times wider (12 um in eight fingers, about 250 Ohm at ss_cold). The first run with it gave 82.1 dB at ss_cold (schematic, reltol 1e-4). With the bootswitch and sampcap extracted it gave 79.9 dB at ss_cold, 84.1 dB at ss_hot, 88.4 dB at ff_cold and 86.5 dB at ff and 85 C (`signoff sim signoff/muxsampler.toml sfdr --corner ss_cold` and `--corner ff_cold`, reltol 1e-4, amplifier from its schematic). The wider switch injects more charge onto x when it opens, which only moves the offset that the calibration removes.

## Time step collapse in the channel benches

In the CI run of commit e213f5a the supply rejection bench at ss_cold stopped at 8.01 us, a rising clk edge, with "Timestep too small" at vref, and the row had no figure at that corner. `signoff sim signoff/muxsampler.toml psrr --corner ss_cold` stopped the same way. Copies of its deck run with ngspice gave the same stop with `itl4=50` and with `maxord=2`, and ran through with `xtrtol` of 5 in place of 7. The bench was moved to reltol 1e-3, which the convergence study allows, and it ran through there at every corner in the CI run of commit cb06e90.

In that run the calibration bench, also moved to 1e-3, stopped the same way at ff_cold, mismatch sample 2, at 7.51 us, another rising edge. Copies of that run stopped again as they were and with `rshunt=1e12`, and ran through with `xtrtol` of 5 or 6 and at reltol 3e-4. With `xtrtol` of 5 in every deck, the next CI run (commit c82e211) stopped two calibration runs at ss_cold, samples 4 and 5, at 0.49 us and 0.50 us, during the supply ramp. Each stop is a time step of 6e-21 s that the solver reaches after repeated cuts, and which setting meets one depends on the run, so no solver option was found that removes them. The benches therefore keep `xtrtol` of 7, and the calibration bench returns to reltol 3e-4, the settings with which every run of every bench went through in the CI runs of commits e213f5a and cb06e90. The stops point at a hard step in the circuit's equations near clock edges and at mid-ramp, which was not traced.

## Held error curved by the solver in the model's block deck

The first model bench at tt gave a model SFDR of 87.2 dB, all of it the second harmonic, against 91.0 dB for the channel. Its held-error table came from held.sp at the channel benches' reltol 3e-4, one cycle a level, and curved by 27 uV over the range, which alone makes -86.7 dBc. With three cycles a level at reltol 1e-5 the curvature is 12 uV and the model gives 94.9 dB.

## Kick from the order of the input gates

The first comparator with hand-written gates turned the inp gate of a side on PMOS first, through a NAND3, and its inm gate NMOS first, through an AOI21. Its peak kick at ff_cold was 0.110 mV straight and 0.119 mV swapped, against 0.098 mV and 0.104 mV with the standard cells, and the step on out at a swap grew from 1236 uV to 1532 uV. Strobe buffers and the set-reset latch as standard cells in the same netlist gave the same kick, and the earlier selection logic alone brought it back. The cause is the charge that the pass devices inject as they switch. The step on the floating node at enable was -4982 uV against -7523 uV, so the node started each strobe from another level, and the kick of this preamplifier depends on that level. The fix turns the inm gate on PMOS first through an OAI21 and the inp gate NMOS first through a NOR3, with the same break before make. The peak kick is then 0.0985 mV straight and 0.0999 mV swapped at ff_cold, and the swap step 238 uV.

## Offset of the first drawn comparator

The first layout of the comparator passed DRC and LVS, but its merged extraction had a decision offset of 5.5 mV at tt without mismatch, against 5 uV for the schematic, and the comparator and strobe decks of the model bench failed, because a 1 mV step no longer toggled cmp. Without the extracted coupling capacitances the offset was -15 uV. clk_latch ran beside da over 4.8 um in the channel above the latch and beside the da riser, which gave 1.75 fF from clk_latch to da against 0.33 fF to db, so each strobe edge moved the latch inputs apart. With clk_latch taken up beside its driver, da and db crossing the latch between vss shields and the risers of outp and outn, xa and xb placed mirror-symmetric, 1.4 mV remained, all of it from 0.44 fF between dec_b and outn against 0.08 fF between dec_a and outp. Both output inverters move while the latch outputs fall together, so their coupling back into the latch must be equal on both sides. The fix places the output inverters and the two halves of the set-reset latch mirror-symmetric about the latch, with the mirrored nets on shared or mirrored tracks. The offset is then 0.22 mV at tt, and calibration removes it with the rest of the comparator offset.

## Kick through the strobe track

The drawn comparator first put 0.196 mV of peak kick at ff_cold on the floating node of the comparator deck, 0.425 mV with swapped inputs, against 0.0985 mV and 0.0999 mV for the schematic. Without the extracted capacitances of strobe, strobe_m and clk_latch it was 0.074 mV. The strobe track ran from its port beside the gate nets of the swap gates, 1.1 fF to 1.3 fF to each of a_inp_p, b_inp_p and b_inp_n, so each strobe edge moved the gates of the closed swap gates and their charge reached out. The fix brings strobe in along the top channel over a vdd shield and keeps the strobe buffer 3 um from the selection logic. The peak kick of the extraction is then 0.073 mV at ff_cold with either input order.

## Time steps at ss_cold with the first drawn comparator

With the first layout of the comparator, 3 of the 6 calibration runs at ss_cold stopped with a time step of 6e-21 s at vref, two at 0.50 us in the supply ramp and one at 6.31 us, a rising clk edge, as in the section Time step collapse in the channel benches. Copies of the three stopped runs with the final layout's extraction ran through, and so did `signoff sim signoff/muxsampler.toml calibration --corner ss_cold`. The cause was not traced further.

## The low-noise hold loop

The held sample of the first amplifier carries 275 uV rms at tt and 287 uV at ss_hot, input-referred, against the 180 uV of the noise row. Its input pair makes only 21 % of the hold noise power. Six attempts at a low-noise hold loop were simulated on the schematic, each with the noise bench at tt and ss_hot (the deck of the noise row with the schematic netlists), `amp_loop` at ss_cold and at fast process, 85 C and 1.08 V, and `track_hold` at ss_cold, whose 0.3 V to 0.9 V hold step must settle to 60 uV within 40 ns.

| Attempt | Noise at tt, ss_hot (uV rms) | Hold step at ss_cold (ns) | Phase margin (deg) | Amplifier current at tt (uA) |
|---|---|---|---|---|
| First amplifier | 275, 287 | 36.9 | 66.6, 62.2 | 525 |
| 1. Miller capacitor 1.7 pF, pair current 170 uA, sinks and top mirror degenerated with rppd, vbn and the output load's gate filtered | 162, 177 | 171 | 74.5, 73.6 | 576 |
| 2. As 1 without the filter on the load's gate, sinks at 150 uA | 177, 194 | 48.3 | 74.2, 70.6 | 629 |
| 3. As 2 with a wide output NMOS, a lower folding node, a 550 Ohm zero resistor and 2 pF on the load's gate | 168, 176 | 43.0 | 67.6, 63.8 | 618 |
| 4. As 3 with 300 uA in the output stage, 150 uA in the tail and the load's gate coupled to first through 0.5 pF (class AB) | 168, 175 | 41.2, and 106 for the step from the park level to 0.3 V | 78.5, 75.1 | 664 |
| 5. As 3 with 300 uA in the output stage and 150 uA in the tail, without the zero resistor, the Miller capacitor (1.5 pF) from out to fold_b (cascode compensation) | 531, 443 | 76.0 | 90.0, 77.4 | 664 |
| 6. As 3 with the pair's units 16 um wide, 190 uA in the tail, 160 uA in each side's sinks, no bypass on vsink and S_sum twice as wide | 162, 168 | 38.9 | 62.7, 58.2 | 630 |

In the first attempt the out step kicked the filtered gate of the output load through its gate-drain capacitance, and the 20 kOhm filter let that kick recover with a 46 ns time constant, so no step settled within 100 ns. Before the top mirror was made of small devices its degenerated diode also put a pole near the unity-gain frequency, which cut that frequency from 90 MHz to 64 MHz at tt. In the other attempts the step is limited by slewing. At ss_cold the output stage charges the 2 pF array and the Miller capacitor from about 60 % of its typical current, and 1.7 pF in place of 1 pF makes that 20 % slower. The sinks, which must carry the slewing current of the Miller capacitor, also fall into triode at ss_cold, where the folding nodes sit at 0.16 V. Meeting 40 ns with 1.7 pF needs about 100 uA more in the output stage and the sinks at tt, which puts the power above 0.9 mW. In the fourth attempt the coupling capacitor keeps the load's gate charge from a step, and the 1 MOhm bias resistor releases it over microseconds. In the fifth, the capacitor on fold_b doubled the unity-gain frequency (122 MHz at ss_cold) with no resistor to shape it, and the noise at out peaked to 443 uV to 531 uV.

Once the sinks and the mirror are degenerated, the noise that is left comes from the output stage and the compensation. At ss_hot in the third attempt the pair gives 89 uV, the zero resistor 64 uV, the output load 56 uV, S_sum 48 uV, the load's bias diode 41 uV and the output NMOS 40 uV. The output stage's share goes as kT/C_L times the ratio of the load's transconductance to the output NMOS's, and the zero resistor adds a kT/C term of its own.

The sixth attempt meets both figures on the schematic, with 0.82 mW at tt. Its wider pair raises the unity-gain frequency at ss_cold to 69 MHz, and without the 2 pF bypass the sinks' bias no longer recovers from the step through its degenerated diode over 50 ns. It was not taken, because rows met before lose their margins. Single runs of the channel benches on the schematic (`signoff sim signoff/muxsampler.toml BENCH --schematic`) gave supply rejection at ff_cold of 39.8 dB against 48.7 dB for the first amplifier, and at fast process, 85 C and 1.08 V a phase margin of 59.2 degrees against 61.2 degrees, with the hold loop's DC gain down to 37 dB from 58 dB, because the folding nodes sit within 0.08 V of first there. SFDR at ss_cold was 80.5 dB against 80.3 dB, the function error 0.25 mV and the calibrated offset at ss_cold 0.15 mV. An AC run of the hold copy of the noise deck with the ripple on vdd gave -33.2 dB at 1.09 MHz at tt against -40.5 dB for the first amplifier, and it did not move when the Miller capacitor was halved, so the ripple reaches the summing node rather than the amplifier's output. Changing the first amplifier one group at a time, S_sum twice as wide cost 2.4 dB, the wider pair with its tail and plain sinks 2.6 dB, and degenerating the sinks 3 dB more. Each lever that bought the noise figure gave up part of the rejection.

The fix that was kept is the filter on vbn inside the amplifier (50 kOhm and 1 pF), which removes the bias's share and leaves the dynamics alone. It gives 265 uV at tt and 271 uV at ss_hot, and the hold step settles in 37.1 ns at ss_cold. The noise row stays open with that figure. A hold loop that meets both figures needs a different output stage or compensation, for example cascode compensation without the zero resistor and a class AB output stage whose bias holds through a step.

## Supply current of the amplifier's straps

The supply straps of the redrawn amplifier were sized for 0.70 mA, a figure that no deck of the amplifier alone gave. The `amp_supply` deck feeds the amplifier from its own supply and return and gives 0.794 mA from vdd and 0.810 mA on vss at ff, 85 C and 1.32 V, because the trim DAC's current into the folding nodes also returns through the sinks. A 1 um strap then runs at 41 % of the 2 mA/um limit of SG13G2 Process Specification, section 2.15, in place of 35 %, and each four-via joint at 0.20 mA a via against 0.4 mA. The straps stay as drawn, and the layout script and Block benches, section Layout of the amplifier, give the measured current.

## Reset release across a falling edge

control took the release of rst_n straight to the asynchronous reset pins of its 42 registers, and the flow bounded that path at 10 ns in place of a recovery check. At the slow corner the release reached the registers between 0.25 ns and 1.07 ns apart, so a release up to about 1.4 ns before a falling edge could free some registers at that edge and others one edge later. With trim_load high the mode could then reach run while cal_done was still held in reset, and cal_done never rose (Design review, finding G8). The fix is a two-flop synchroniser clocked on the falling edge, whose output releases every other register. The flow now times recovery and removal from it, with 97.94 ns and 0.16 ns of slack on commit 4d74f38, and the calibration takes two falling edges more.

## Metal5 vss strap of the redrawn amplifier

The first redraw of the amplifier ended its Metal5 vss strap at the foot of the output return, short of the right-hand vss strap, whose four vias landed on a Metal5 pad of their own. DRC and LVS passed, because the Metal3 tracks still joined the two straps, but the right-hand strap did not carry its share of the return. The fix runs the Metal5 strap on to the right-hand strap, with the vss pin at that end, so the output return joins it beside the pin. `make rc-check` afterwards gave a layout share of the offset of 0.009 mV to 0.030 mV (Block benches, section Wire resistance of the amplifier).
