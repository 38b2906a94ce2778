Design review
=============

The plan of the channel was reviewed before any circuit existed, and a second reading of the plan and the specification followed. Each finding below was shown by a worked case. The table gives the case, its severity, the fix and the test or run that covers it. Where that test does not exist yet, the entry says so, and the part stands in the pending list. The block decks named below are in ``benches/blocks`` and run with ``make blocks``, outside CI.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The comparator was strobed on the edge that ends the hold while the trim changed on the same edge, so at ss_cold each decision was read one bit late (8.5 mV residual in the worked case).
     - fatal
     - Two clock cycles per trim bit. ``cal_hold`` skips one track, the strobe falls in the middle of the long hold, and control reads ``cmp`` at the next falling edge.
     - ``rtl/tb/control_tb.sv``: comparator model that resolves 10 ns after its strobe and is unknown before, offset swept over +/-20 mV in tenths of a step, residual checked. The calibration bench prints ``strobe_mv`` and ``strobe_10ns_mv`` (out minus vref at the last strobe and 10 ns later) at every corner.
   * - R2
     - The offset budget left out the floor of a SAR search, the temperature drift of the step, clipping by a large comparator offset and the comparator's kick (2.3 mV to 2.9 mV against 1.5 mV).
     - major
     - Unit current from vref across rppd with gm from an rppd constant-gm bias, a half-step cell, a preamplifier ahead of the latch, and ``cal_clip``. The second review corrected the use of the half-step cell (case S2).
     - ``control_tb`` sweeps comparator offsets of 0, +/-4 and +/-16 mV and requires the residual within half a step or ``cal_clip``. The calibration bench prints ``code_a``, ``code_b``, ``final_code`` and ``residual_mv`` at every corner with 6 samples. ``make offset-sweep`` calibrates the real-number model over raw offsets of +/-25 mV in tenths of a step at those comparator offsets, with the level-shift memory in the model: 3,915 calibrations, none beyond half a step at its final code without ``cal_clip`` (doc/model.md).
   * - R3
     - A transmission gate as S_flip is 1 kOhm to 4 kOhm near 0.55 V at ss_cold and costs up to 27 degrees of margin at mid-scale only.
     - major
     - S_flip is a fifth bootstrapped switch, with its boost referenced to out. The comparator swap gates see only the preamplifier's input capacitance.
     - Stability bench with out at 0.3, 0.45, 0.6, 0.75 and 0.9 V, reporting the smallest margin, at every corner. The block deck ``bootswitch_ron`` sweeps the on-resistance of the bootstrapped switch from 0.3 V to 0.9 V at every corner, and ``track_hold`` measures the S_cal settling at ss_cold. The hold transient at ss_cold with DC inputs from 0.40 V to 0.65 V in 25 mV steps does not exist yet.
   * - R4
     - The bias may take 2 us to start while the plan settled for 1.4 us. A constant-gm reference also has a zero-current state, and control could read the latch before its first strobe.
     - major
     - A start-up branch that conducts at DC while the core is off, rst_n held low for 5 us after the supply reaches 1.08 V, and control reads ``cmp`` only after a strobe it requested.
     - Start-up bench from a ramp and from ``.op``. The calibration bench starts from the ramp at every corner. Every bench prints ``ibias_ua``. ``control_tb`` checks that no output is unknown in reset and drives ``cmp`` unknown until the first strobe.
   * - R5
     - A 0.9 V input at ff_cold lifts the boosted gate to about 2.0 V, beyond the device limits, and a single Vgs = 0 device from the pad could use the whole leakage limit at 85 C.
     - major
     - Cascoded gate pull-down, PMOS gate driven from the bottom plate, two minimum devices in series on every Vgs = 0 path from a pad, and stated clamp widths.
     - The block deck ``bootswitch_stress`` prints the peak voltage across every terminal pair at ff_cold for inputs of 0.9 V, 1.0 V and 1.32 V. The leakage bench prints each device's share for pad0 and two switches.
   * - R6
     - Every bench calibrating first would have cost 35 to 45 minutes of CI on 8 cores.
     - major
     - ``trim_load`` restores a code in 2 cycles for the sfdr, psrr, crosstalk, leakage and power benches, and the channel register is logic.
     - ``make cost`` measures the CPU time of a cycle at tt (8.8 s) and ss_cold (10.2 s), and the README records it with the wall time of the last CI run. The whole run needs 5 to 6 hours of CPU, above the plan's estimate, so CI exceeds its 30-minute aim on 8 cores.
   * - R7
     - Long input devices put about 0.9 pF on inn, halving the feedback factor and costing supply rejection.
     - minor
     - Input pair at L of 0.3 um or less with its well on its source.
     - The stability bench prints the feedback factor at 1 MHz at every corner, and the psrr bench runs at ss_cold.
   * - R8
     - The slew rate of the plan needed an overdrive that does not fit at ss_cold.
     - minor
     - The requirement became a hold step from 0.3 V to 0.9 V settled to 60 uV within 40 ns at ss_cold.
     - The block deck ``track_hold``, a 0.3 V to 0.9 V hold step through the real switches at every corner.
   * - R9
     - The linearity budget took the switch at ss_cold, where mobility is highest, and left out the clamp junctions behind 1 kOhm.
     - minor
     - Switch budgets at ss_hot, and clamp junctions balanced to under 0.03 pF/V.
     - The sfdr bench runs at ss_hot, and the block deck ``pad_hd2`` gives the HD2 of the pad alone behind 1 kOhm.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With out parked at 0.3 V, a hold of a 0.9 V input pulls x to about -0.3 V while the amplifier slews, and the off NMOS switches on x then conduct. At fast process and 85 C this costs about 1 mV per um of width.
     - major
     - Out is parked near 0.6 V in track by a level-shift capacitor in the S_fb path, recharged to vref - vcm in hold, so x stays within about 0 V to 0.6 V.
     - The project's row ``sfdr_fast_hot`` runs the sfdr bench at fast process and 85 C.
   * - S2
     - With the half-step cell on during both searches, each search returns one step low, so the mean is 0.5 to 1.5 steps low.
     - major
     - The half-step cell is off during both searches and the final code is A + B + 1 in half steps, which is within half a step of the ideal code.
     - ``control_tb`` checks the residual of every calibration against half a step.
   * - S3
     - A channel change made at the falling edge could reach the mux switches before the track phase has ended.
     - major
     - ``ch_en`` and ``cal`` reach the switches through latches that are transparent only in hold.
     - The project's row ``channel_break`` changes ``ch_en`` 0.3 ns after a falling edge with clkgen driving four bootstrapped switches, and requires 0.5 ns or more between the old switch opening and the new one closing. The planted fault ``open_channel_latch`` leaves the latches open and fails that row.
   * - S4
     - No bench measured the trim range, so a trim step at half its value would pass every row while parts with 10 mV to 12 mV of raw offset clip.
     - major
     - None needed in the circuit. The range is measured.
     - The project's row ``trim_range`` restores codes 0, 64 and 127 and requires at least 15 mV each way, at every corner.
   * - S5
     - The sfdr row could be met on schematics, though the specification asks for it with the core extracted.
     - major
     - The sfdr bench withholds ``sfdr_db`` while bootswitch, sampcap or amp is simulated from its schematic, and prints ``sfdr_schematic_db`` instead.
     - The sfdr rows stay pending until the core is drawn.

Review of the first landed channel
----------------------------------

The landed channel (netlists, control logic, benches and their generator) was read against the specification, and the sfdr bench was rerun at ss_cold with three solver tolerances.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The level-shift capacitor carried the previous trial code into the strobed hold, because control changed the code at a rising edge, one track before that hold. About one search in five slipped a step (worked case: residual -1.02 mV before the other terms).
     - major
     - Every register of control moves at the falling edge. A trial code is applied at the falling edge where the comparator is read, so one ordinary hold with the new code recharges the level-shift capacitor before the track and the strobed hold. Each bit still takes two cycles.
     - ``control_tb`` adds k (Vos_new - Vos_old) with k = 0.08 to its comparator model and sweeps the offset as before (3,335 calibrations, no failure). The landed control fails 268 of them under the same model. The real-number model carries the memory through the charge that inn keeps between holds, and ``make offset-sweep`` sweeps it (doc/model.md).
   * - F2
     - The calibration bench read the trimmed output at fixed cycles, so a calibration that ended late would have printed a trial code's offset.
     - major
     - The sample instants, the edge that closes search A and the last strobe are computed from the measured ``cal_done`` edge. The run ends just after the planned samples, so a late ``cal_done`` pushes them past its end and the measures fail.
     - One recorded run at tt with the settle lengthened to 12 cycles in a copy of control.sv (``signoff sim signoff/muxsampler.toml calibration --corner tt --samples 0`` in build/f2/project) failed with "the measure t_done, trimmed0, trimmed1, a_trial, a_high and 4 more found nothing" and printed no offset. It is not a CI fault, because a fault reruns all 24 calibrations.
   * - F3
     - SFDR of 63.5 dB at ss_cold on the schematic, all second harmonic.
     - major
     - The harmonic was traced to S_bp, whose Vds-dependent resistance turned the track current into a square of the input slope on plate x. S_bp is four times wider. See "Second harmonic from the bottom-plate switch at ss_cold" in the design failure notes.
     - sfdr bench at every corner, on the extracted core since the amplifier was drawn: 91.0 dB at tt, 83.7 dB at ss_hot, 79.6 dB at ss_cold, 85.1 dB at ff_cold and 86.8 dB at ff and 85 C (``signoff sim signoff/muxsampler.toml sfdr``, reltol 3e-4, before the whole CI run). With the bootswitch and sampcap extracted and the amplifier from its schematic (reltol 1e-4) it gave 79.9, 84.1, 88.4 and 86.5 dB at ss_cold, ss_hot, ff_cold and ff at 85 C.
   * - F4
     - The crosstalk row had no figure, because meas keeps seven digits.
     - major
     - Every held sample of the sfdr, psrr and crosstalk benches is measured as ``v(out) - v(vref_src)`` inside ngspice and written in nV. The crosstalk bench cancels its tone after the record and takes a floor record with the aggressor at DC in the same run (``floor_dbc``).
     - crosstalk bench at every corner.
   * - F5
     - The leakage bench put every pad at the same voltage, so the off mux switches never saw a voltage across them.
     - minor
     - A second stretch of the same run moves pads 1 to 3 to the other end of the range while pad0 stays at vin (``split_`` figures), and ``leak_na`` is the worst of both.
     - leakage bench at 85 C at every corner, vin of 0.3 V and 0.9 V.
   * - F6
     - The stability bench left out the amplifier's input capacitance on the return, never analysed the track loop, and a failed meas at one out level kept an old value. The start-up meas caught only an approach from below.
     - minor
     - The return carries the amplifier's input capacitance, measured at 1 MHz in a first AC run at each level. The track loop through Cls and S_fb is analysed at the park level. Each measure starts from a sentinel that fails the row. The start-up time is the last time the bias current is 5 % away from its final value, from either side.
     - stability and startup benches at every corner, and the project's row ``stability_fast_hot_low`` (fast process, 85 C, 1.08 V), which the crossings added.
   * - F7
     - The landing CI took about 5.5 hours of CPU, which a 2-core machine can't finish within 120 minutes.
     - major
     - reltol 3e-4 from the study in doc/convergence.md, constant logic inputs from DC sources into the d_cosim bridge, and ``make signoff`` prints the CPU time of its runs.
     - The study's table in doc/convergence.md and the CPU time that CI prints.

Review of the drawn core, the model and the logic
-------------------------------------------------

The channel with bootswitch, sampcap and amp drawn, the real-number model, control.sv with its testbenches and the routed logic were read against the specification, with short runs of the bias alone, the noise deck, the amplifier on capacitance-only and resistance-and-capacitance extractions, the kit's antenna deck, two mutants of control.sv and the model with its track terms switched off one at a time. Entries marked open are not fixed yet, and the part stands in the pending list where it is a figure or a cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The amplifier's folding sinks are placed ABABAB and its top mirror ABAB, and every NMOS source returns on one 0.32 um Metal3 track with its pin at one end. On a resistance extraction the drawn amplifier has -3.48 mV of offset at tt against -1.48 mV for its schematic, and the layout's share drifts by 0.5 mV over temperature.
     - major
     - Fixed. The amplifier is redrawn with common-centroid sinks (ABBAAB and BAABBA) and mirror (ABBA) between dummies, an output return on its own strap that joins vss beside the right-hand pin, and 1 um supply straps on Metal4 and Metal5 with a pin at each end, at 41 % of the kit's current-density limit at 105 C.
     - The matching test of the drawn blocks (``tests/test_matching.py``) reads each GDS, extracts its devices and compares the centroids of the A and B units of every matched group and the dummies at the ends of its row. The amplifier's input pair, sinks and mirror pass. Planted patches that swap two units of the input pair, drop a dummy of the pair and swap two sink units fail the test. ``make rc-check`` on commit 4b180b3 gave a layout share of the offset of 0.009 mV to 0.030 mV at the four corners, and a drift of that share under 0.01 mV from -40 C to 85 C (Block benches, section Wire resistance of the amplifier).
   * - G2
     - Wire resistance in the amplifier's output path costs 4 to 6 degrees of phase margin (54.0 degrees at ff, 85 C and 1.08 V).
     - major
     - Fixed, with G1: a 2 um Metal4 out bus from the output devices straight to the Miller capacitor and the pin, with the output devices beside the capacitor.
     - ``make rc-check`` on commit 4b180b3: ``amp_loop`` on the resistance extraction 61.95 to 63.00 degrees at the four corners, and the channel's ``stability`` bench at ff_cold with 85 C and 1.08 V 57.33 degrees (53.42 degrees for the first drawing).
   * - G3
     - The input-referred noise of a held sample is 231 to 286 uV rms (estimate from ``.noise``), and no row catches it.
     - major
     - Open. A filter on vbn inside the amplifier removes the bias's share. Six recorded attempts at a low-noise hold loop reached 162 uV to 177 uV on the schematic, but each gave up the hold step's settling at ss_cold, the power or the supply rejection (Design failures, section The low-noise hold loop). The row ``noise`` stands in the pending list with its figure.
     - The row ``noise`` of the channel (the noise bench, on the extracted core at every corner, 180 uV or less) prints the input pair's share and the ten largest device contributions (tools/noise_rank.py, with tests).
   * - G4
     - The bootswitch stress row judged gate to bulk, and an input at the supply puts 1.68 V to 1.72 V across the gate pull-down cascode at ff_wcs_cold.
     - major
     - Open.
     - The pending row ``bootswitch-stress`` still states gate to bulk.
   * - G5
     - The pending row on the bias blamed a zero-current state of the bias that does not exist. The bias alone converges at ss_cold; the whole channel's operating point does not.
     - minor
     - The row now names what fails (``channel-operating-point-ss-cold``). The startup bench no longer prints the channel's unconverged operating point.
     - The block deck ``bias``: operating point and a 1 ms supply ramp at tt, ss_cold, ss_bcs_cold, ff_wcs_cold and ff_cold (6.08 uA at ss_cold, started by vdd of 0.4 V to 0.51 V; doc/blocks.md, section bias).
   * - G6
     - The model agrees with the transistors at tt by a cancellation of its two track terms, and is 6.6 dB optimistic at ff_cold.
     - major
     - Open.
     - None yet.
   * - G7
     - The reset test can't see an unknown channel enable, because the decoder turns an unknown run_q or sel_q into 0000.
     - major
     - Fixed. The decoder is a conditional operator (``run_q ? 4'b0001 << sel_q : '0``), which passes an unknown on to ``ch_en``. Both testbenches check every output once with rst_n low and every other input, the clock among them, still unknown.
     - The row ``logic_reset`` (``python3 tools/model_bench.py logic``) and ``tests/test_control.py``. The planted faults ``reset_off_channel_register`` (reset taken off run_q and sel_q) and ``channel_run_without_reset`` (run_q in a process with no reset) must fail ``logic_reset``. On commit 4d74f38 the logic bench printed 12 and 1 unknown outputs with these patches and 0 without, and ``control_tb`` 2 and 1.
   * - G8
     - rst_n is released asynchronously with no synchroniser, and the flow's recovery check is replaced by a max-delay bound.
     - major
     - Fixed. rst_n is asserted at once and released through a two-flop synchroniser on the falling edge, which adds two falling edges to the calibration (cal_done at the 30th falling edge after the release). ``flow/control.sdc`` has no bound and no false path on the reset, and the synchroniser's output gets recovery and removal checks at all 42 registers it releases.
     - The rows ``flow_setup`` and ``flow_hold`` read the worst recovery and removal slack (Layout flow of the control logic, section Reset): 97.94 ns and 0.16 ns in ``signoff sim signoff/muxsampler.toml flow`` on commit 4d74f38. ``logic_tb`` releases rst_n from 1.5 ns before to 1.5 ns after a falling edge in 0.25 ns steps, with trim_load high and low, and checks that cal_done rises only in run, that the stored code is loaded, and that no output is unknown. ``tests/test_flow_report.py`` fails a report without recovery checks.
   * - G9
     - The spectrum tool accepted a tone 1e-4 bins off its bin and reported its leakage as a 77.9 dB spur, and the garbled test record failed on its length before its bad line was read.
     - minor
     - The tool refuses a record whose largest spur lies in a bin beside the tone. No harmonic below the 30th folds there at 31/64 of fs.
     - ``tests/test_spectrum.py``: a tone 1e-4 bins off fails, a coherent tone with a spur beside it fails, and ``garbled.txt`` is a 64-line record with one bad line that fails on that line, while the same record mended gives a figure.
   * - G10
     - The datasheet is a verification summary, not an integration document.
     - minor
     - Open.
     - None yet.
   * - G11
     - CI took 4.6 to 5.0 hours of CPU, so a 2-core machine would not land it within 120 minutes.
     - major
     - The cost of a full-circuit clock cycle fell from 6.2 s to 1.7 s of CPU at tt. clkgen is 108 hand-written transistors in place of 51 standard cells (310 transistors), with each non-overlap gap set by one slow edge, which halved the time points a cycle. The comparator's logic is hand-written gates and its drawn extraction is merged (87 devices in place of 111), and the bootswitch extraction is merged (14 devices in place of 23 in each of five instances). The calibration settles for four cycles in place of eight, every record starts three cycles after trim_load, and the crosstalk floor record moved to the convergence study. No row, corner, mismatch sample or record length was cut, and no tolerance changed.
     - ``make signoff`` prints the CPU time of the sign-off runs and the time of each bench. The CI run of commit 5d67726 took 5,598 s of sign-off CPU and 1,054 s of wall time, and that of commit c3c3f4e, with the noise bench and the reset faults, 6,745 s and 1,256 s (doc/convergence.md, sections Where a channel run's time goes, Budget and Settle lengths).
