# Block benches

The block benches simulate one analog block, or the few blocks that a figure needs, at the corners of the specification. Each deck in `benches/blocks/` includes the schematic netlists from `netlist/`, with their estimated wire loads, and drives them through real source impedances and standard-cell buffers. The decks back the block budgets of the design and the findings of the design review. They are not part of CI and decide no row of the specification, which only `signoff run` does.

Every figure on this page comes from the schematic, apart from those of the sections Layout of the amplifier, Noise and Wire resistance of the amplifier. The results were produced by `make blocks`, the layout figures and the figures at the crossings by the commands in their sections, and the noise figures by the channel's noise bench in CI.

## Running the benches

`make blocks` runs `tools/run_blocks.py`, which runs every deck at each of its corners. For each run the script makes a folder `build/blocks/DECK/CORNER/`, writes the corner's model sections and a `.spiceinit` there (both built from `$PDK_ROOT`), puts the corner header below the deck's title line and runs `ngspice -b` on one thread. At most three runs go at once. The figures are collected in `build/blocks/figures.csv` and printed as a table, one block of rows a deck.

The script exits non-zero and names the deck and corner when ngspice exits with an error, reports an error line or a timestep that is too small, prints no figure, or prints a figure line that is not a finite number. The ngspice output of each run stays in `stdout.log` and `stderr.log` beside the deck.

To run one deck at one corner, give its name and the corner:

```
python3 tools/run_blocks.py track_hold --corners ss_cold
```

| Corner | MOS and diodes | Resistors, capacitors, HBT | Temperature | Supply |
|---|---|---|---|---|
| tt | tt | typ | 27 C | 1.20 V |
| ss_hot | ss | wcs | 85 C | 1.08 V |
| ss_cold | ss | wcs | -40 C | 1.08 V |
| ff_cold | ff | bcs | -40 C | 1.32 V |
| ff_hot | ff | bcs | 85 C | 1.32 V |

The 36 runs of the other decks take about 10 minutes on three cores, The longest decks are `track_hold` (three transients of the channel with the amplifier) and `trimdac_codes` (128 operating points).

## Writing a deck

A deck is a plain ngspice deck. It starts with its title line and has no `.lib` line or header of its own. It includes its blocks by paths relative to the project root (`.include netlist/bootswitch.spice`), which the runner puts on the ngspice source path, and uses `{vdd}` for the supply. A comment line such as `* corners: ss_cold ff_cold` names the corners to run, and a deck without one runs at tt, ss_hot, ss_cold and ff_cold.

Print each figure from the control section with `echo "name = $&vector"`. The runner skips the lines that `meas` prints, because `meas` pads its value with two spaces. A figure printed empty, printed twice or printed as anything but a number stops the run, so a `meas` that fails shows up instead of keeping an old value. Note that `$&` prints only about five significant digits. Type a time step in full where a window must hold an exact number of periods, as `pad_hd2.sp` does, and measure small differences from a fixed level rather than as the difference of two large values.

| Deck | Blocks | Stimulus | Corners |
|---|---|---|---|
| bootswitch_ron | bootswitch | 20 uA through the switch in its third on-phase, vin from 0.3 V to 0.9 V in 0.1 V steps | tt, ss_hot, ss_cold, ff_cold |
| bootswitch_off | bootswitch | switch off, vin at 0.3, 0.6 and 0.9 V against vout at 0.3 and 0.9 V, AC at 10 MHz and DC | tt, ss_hot, ff_hot |
| bootswitch_stress | bootswitch | two on-phases into 1 pF parked at 0.3 V, vin at 0.9, 1.0 and 1.32 V, peak across every terminal pair of every device | ff_cold |
| pad_esd | pad_esd | pad and core at the same level, AC at 1 MHz from 0.3 V to 0.9 V, DC leakage at 0.3 V and 0.9 V | all five |
| pad_hd2 | pad_esd | 0.6 Vpp about 0.6 V at 4.84 MHz from 1 kOhm into the pad and 1 pF, ten periods after 2 us, with a linear copy of the path | tt, ss_hot, ss_cold, ff_cold |
| track_hold | pad_esd, bootswitch (mux and S_flip), sampcap, th_switches, amp, bias, trimdac at code 64 | three cycles from 1 kOhm with the last hold stretched to 450 ns, the second cycle tracking vref through S_cal | tt, ss_hot, ss_cold, ff_cold |
| trimdac_codes | trimdac, amp, bias | amplifier in a loop gain of two through equal rppd halves, all 128 codes | tt, ss_hot, ss_cold, ff_cold |
| amp_offset | amp, bias, trimdac at code 64 | amplifier in unity gain with inp at 0.3 V and 2 pF on out, operating point and a temperature sweep from -40 C to 85 C | tt, ss_hot, ss_cold, ff_cold |
| amp_supply | amp, bias, trimdac at code 64 | the amplifier of `amp_offset` on its own supply and return, operating point and a temperature sweep from -40 C to 85 C | tt, ff_cold, ff_hot |
| comparator | comparator, bias | 1 mV decisions of both signs, straight and swapped, from 200 Ohm and 2 pF, and a second comparator on a 2 pF node held through 100 MOhm for the kick | tt, ss_hot, ss_cold, ff_cold |
| comparator_decision | comparator, bias | the decisions of the comparator deck alone, for the decision time row of the drawn comparator | tt, ss_hot, ss_cold, ff_cold |
| clkgen | clkgen | 10 MHz clock, channel change 0.5 ns after a falling edge, cal, two skipped tracks (one with a strobe) and their release | tt, ss_hot, ss_cold, ff_cold |
| bias | bias | operating point, then a 1 ms supply ramp from rest, with 0.2 pF on vbp and 0.5 pF on vbn | tt, ss_cold, ss_bcs_cold, ff_wcs_cold, ff_cold |

## Results

A blank cell is a corner that the deck does not run. The budgets are the block budgets of the design, given here for reading the table. Every run is a nominal one, without mismatch.

### bootswitch

| Figure | Meaning | Deck | tt | ss_hot | ss_cold | ff_cold | ff_hot | Budget |
|---|---|---|---:|---:|---:|---:|---:|---|
| `ron_0v3_ohm` | Ron at 0.3 V (Ohm) | bootswitch_ron | 42.7 | 62.2 | 57.1 | 32.8 |  |  |
| `ron_0v6_ohm` | Ron at 0.6 V (Ohm) | bootswitch_ron | 47.9 | 71.4 | 68.1 | 36.2 |  |  |
| `ron_0v9_ohm` | Ron at 0.9 V (Ohm) | bootswitch_ron | 53.5 | 81.8 | 80.7 | 39.6 |  |  |
| `ron_max_ohm` | largest Ron, 0.3 V to 0.9 V (Ohm) | bootswitch_ron | 53.5 | 81.8 | 80.7 | 39.6 |  | under 100 at ss_hot |
| `dron_ohm` | Ron change, 0.3 V to 0.9 V (Ohm) | bootswitch_ron | 10.8 | 19.6 | 23.6 | 6.83 |  | under 40 at ss_hot |
| `vgs_min_v` | smallest boosted Vgs (V) | bootswitch_ron | 1.05 | 0.955 | 0.956 | 1.14 |  |  |
| `cin_off_ff` | off capacitance at vin (fF) | bootswitch_off | 18.2 | 18.8 |  |  | 17.8 |  |
| `cout_off_ff` | off capacitance at vout (fF) | bootswitch_off | 12.2 | 12.3 |  |  | 12.1 | under 15 |
| `cfeed_af` | feedthrough capacitance (aF) | bootswitch_off | 0.07 | 0.141 |  |  | 0.074 |  |
| `ileak_0v3_na` | leakage from vin at 0.3 V (nA) | bootswitch_off | 0.011 | 0.015 |  |  | 0.791 |  |
| `ileak_0v9_na` | leakage from vin at 0.9 V (nA) | bootswitch_off | 0.022 | 0.023 |  |  | 1.06 |  |
| `ileak_max_na` | largest leakage from vin (nA) | bootswitch_off | 0.022 | 0.023 |  |  | 1.06 | under 3 at ff_hot |
| `ileak_mbe1_0v9_na` | share of XMbe1 at 0.9 V (nA) | bootswitch_off | 0.012 | 0.016 |  |  | 0.813 |  |
| `ileak_min1_0v9_na` | share of XMin1 at 0.9 V (nA) | bootswitch_off | 0.0022 | 0.0026 |  |  | 0.182 |  |
| `vgate_max_0v9_v` | largest gate to source or drain, vin 0.9 V (V) | bootswitch_stress |  |  |  | 1.34 |  | 1.32 |
| `vds_max_0v9_v` | largest drain to source, vin 0.9 V (V) | bootswitch_stress |  |  |  | 1.35 |  | 1.32 |
| `vgb_max_0v9_v` | largest gate to bulk, vin 0.9 V (V) | bootswitch_stress |  |  |  | 2.03 |  | 1.32 |
| `bottom_min_0v9_v` | lowest bottom plate, vin 0.9 V (V) | bootswitch_stress |  |  |  | -0.011 |  |  |
| `vgate_max_1v0_v` | largest gate to source or drain, vin 1.0 V (V) | bootswitch_stress |  |  |  | 1.35 |  |  |
| `vds_max_1v0_v` | largest drain to source, vin 1.0 V (V) | bootswitch_stress |  |  |  | 1.39 |  |  |
| `vgb_max_1v0_v` | largest gate to bulk, vin 1.0 V (V) | bootswitch_stress |  |  |  | 2.13 |  |  |
| `bottom_min_1v0_v` | lowest bottom plate, vin 1.0 V (V) | bootswitch_stress |  |  |  | -0.013 |  |  |
| `vgate_max_1v32_v` | largest gate to source or drain, vin 1.32 V (V) | bootswitch_stress |  |  |  | 1.42 |  |  |
| `vds_max_1v32_v` | largest drain to source, vin 1.32 V (V) | bootswitch_stress |  |  |  | 1.68 |  |  |
| `vgb_max_1v32_v` | largest gate to bulk, vin 1.32 V (V) | bootswitch_stress |  |  |  | 2.44 |  |  |
| `bottom_min_1v32_v` | lowest bottom plate, vin 1.32 V (V) | bootswitch_stress |  |  |  | -0.011 |  |  |

The gate of a boosted device sits up to 2.03 V above the grounded substrate at ff_cold with a 0.9 V input (XMs, XMin1 and XMin2, whose channels are then inverted near vin). Apart from that, no device sees more than 1.35 V, which is the 1.32 V supply plus its switching overshoot. The largest drain to source voltage is on the cascode foot XMgpd, whose node is coupled above vdd from the boosted gate. The input-side off capacitance (17.8 fF to 18.8 fF) includes the 3 fF wire load on vin and the stacked devices XMin1 and XMbe1.

### pad_esd

| Figure | Meaning | Deck | tt | ss_hot | ss_cold | ff_cold | ff_hot | Budget |
|---|---|---|---:|---:|---:|---:|---:|---|
| `cpad_0v3_ff` | pad capacitance at 0.3 V (fF) | pad_esd | 95.8 | 99.9 | 98.6 | 92.2 | 93.1 |  |
| `cpad_0v6_ff` | pad capacitance at 0.6 V (fF) | pad_esd | 94.9 | 99.2 | 97.9 | 91.1 | 91.9 |  |
| `cpad_0v9_ff` | pad capacitance at 0.9 V (fF) | pad_esd | 94.6 | 99.5 | 97.8 | 90.4 | 91.4 |  |
| `cpad_max_ff` | largest pad capacitance, 0.3 V to 0.9 V (fF) | pad_esd | 95.8 | 99.9 | 98.6 | 92.2 | 93.1 | under 400 |
| `dcdv_ff_per_v` | dC/dV, 0.3 V to 0.9 V (fF/V) | pad_esd | -2.02 | -0.687 | -1.40 | -3.08 | -2.71 | within +/-30 |
| `ileak_0v3_na` | pad leakage at 0.3 V (nA) | pad_esd | 0.003 | 0.072 | 7.6e-07 | 1.6e-05 | 0.599 |  |
| `ileak_0v9_na` | pad leakage at 0.9 V (nA) | pad_esd | 0.0026 | 0.059 | 3.5e-06 | 1.0e-05 | 0.534 | under 3 at ff_hot |
| `iclamp_vdd_na` | rail clamp current from vdd (nA) | pad_esd | 0.013 | 0.130 | 2.1e-06 | 3.0e-04 | 3.28 |  |
| `rseries_ohm` | series resistor (Ohm) | pad_esd | 199 | 218 | 216 | 180 | 182 | about 200 |
| `amplitude_mv` | amplitude at core (mV) | pad_hd2 | 300 | 300 | 300 | 300 |  |  |
| `hd2_db` | HD2 at core (dBc) | pad_hd2 | -101 | -109 | -104 | -97.0 |  |  |
| `hd3_db` | HD3 at core (dBc) | pad_hd2 | -113 | -109 | -112 | -116 |  |  |
| `hd2_floor_db` | HD2 of the linear copy (dBc) | pad_hd2 | -216 | -216 | -216 | -216 |  |  |

The rail clamp current flows from vdd to vss and is not pad leakage.

### th_switches

| Figure | Meaning | Deck | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `cal_start_v` | plate a when S_cal closes (V) | track_hold | 0.615 | 0.702 | 0.784 | 0.537 |  |
| `cal_settle_ns` | S_cal settling to 50 uV (ns) | track_hold | 8.27 | 20.5 | 28.0 | 3.90 | within the track, about 46 |
| `cal_error_uv` | plate a minus vref at 147.4 ns (uV) | track_hold | 0.0024 | 0.037 | 0.219 | 0.03 | under 50 |

### amp

| Figure | Meaning | Deck | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `settle_step_ns` | hold step 0.3 V to 0.9 V, settling to 60 uV (ns) | track_hold | 25.6 | 35.0 | 37.2 | 16.8 | under 40 at ss_cold |
| `error40_step_uv` | same step, error 40 ns into hold (uV) | track_hold | 16.2 | 17.6 | 23.6 | 24.9 | under 60 at ss_cold |
| `settle_0v9_ns` | hold from vref park to 0.9 V, settling to 60 uV (ns) | track_hold | 15.8 | 28.1 | 28.3 | 14.1 |  |
| `error40_0v9_uv` | same, error 40 ns into hold (uV) | track_hold | 6.53 | 5.16 | 14.5 | 16.1 |  |
| `settle_0v3_ns` | hold from vref park to 0.3 V, settling to 60 uV (ns) | track_hold | 19.8 | 23.4 | 26.0 | 15.7 |  |
| `error40_0v3_uv` | same, error 40 ns into hold (uV) | track_hold | 3.61 | 0.556 | 6.25 | 14.2 |  |
| `held_error_0v9_mv` | held output minus 0.9 V, trim 64 (mV) | track_hold | -0.391 | -0.129 | 0.407 | -0.557 |  |
| `held_error_0v3_mv` | held output minus 0.3 V, trim 64 (mV) | track_hold | -0.217 | 0.105 | 0.521 | -0.412 |  |
| `ibias_ua` | bias reference current (uA) | track_hold | 10.2 | 8.98 | 6.08 | 11.5 |  |

The 0.3 V to 0.9 V step is made by parking the output at 0.3 V (the park source of th_switches at 0.3 V in place of vref). In normal operation the output parks at vref, so the steps are at most 0.3 V (`settle_0v9_ns`, `settle_0v3_ns`). The held errors are the uncalibrated offset at code 64 plus charge injection.

### trimdac

| Figure | Meaning | Deck | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `down_mv` | offset change from code 64 to 0 (mV) | trimdac_codes | 20.4 | 22.6 | 23.0 | 18.2 | 15 or more |
| `up_mv` | offset change from code 64 to 127 (mV) | trimdac_codes | 20.1 | 22.3 | 22.8 | 17.9 | 15 or more |
| `step_mean_mv` | mean step (mV) | trimdac_codes | 0.319 | 0.354 | 0.361 | 0.285 | 0.3 |
| `step_min_mv` | smallest step (mV) | trimdac_codes | 0.307 | 0.339 | 0.341 | 0.274 |  |
| `step_max_mv` | largest step (mV) | trimdac_codes | 0.322 | 0.358 | 0.370 | 0.288 |  |
| `dnl_max_lsb` | largest DNL (steps) | trimdac_codes | 0.037 | 0.041 | 0.055 | 0.038 |  |
| `monotonic` | 1 when every step is positive | trimdac_codes | 1.00 | 1.00 | 1.00 | 1.00 | 1 |
| `offset_code64_mv` | amplifier offset at code 64 (mV) | trimdac_codes | -1.49 | -0.974 | -0.494 | -1.76 |  |
| `ibias_ua` | bias reference current (uA) | trimdac_codes | 10.2 | 8.98 | 6.08 | 11.5 |  |

The offset is read as out/2 minus 0.3 V, with the amplifier in a loop gain of two, so out sits near 0.6 V as in calibration. A step of the 7-bit code is half a step of the 6-bit DAC. The step changes by 27% between ff_cold and ss_cold.

### comparator

| Figure | Meaning | Deck | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `wrong_decisions` | wrong decisions of five at 1 mV | comparator | 0 | 0 | 0 | 0 | 0 |
| `bbm_gap_ns` | shortest break between the two input gates of a side (ns) | comparator | 0.102 | 0.166 | 0.167 | 0.0683 | more than 0 |
| `delay_max_ns` | largest strobe to cmp delay (ns) | comparator | 0.605 | 0.977 | 0.947 | 0.388 | under 20 at ss_cold |
| `preamp_gain` | preamplifier gain | comparator | 6.33 | 5.06 | 5.71 | 8.19 |  |
| `settle_error_uv` | preamplifier settling error at 50 ns, input-referred (uV) | comparator | 0.516 | 5.05 | 1.84 | 0.0260 |  |
| `i_enabled_ua` | supply current, enabled and strobed (uA) | comparator | 47.9 | 40.8 | 27.7 | 55.0 |  |
| `i_idle_ua` | supply current, idle and strobed (uA) | comparator | 1.05 | 0.900 | 0.689 | 1.25 |  |
| `kick_peak_mv` | peak kick on a floating 2 pF (mV) | comparator | 0.0612 | 0.0393 | 0.0138 | 0.0985 | under 0.1 |
| `kick_net_uv` | net kick per strobe (uV) | comparator | 7.73 | 7.93 | 4.88 | 24.0 | under 100 |
| `kick_peak_swapped_mv` | peak kick, inputs swapped (mV) | comparator | 0.0619 | 0.0393 | 0.0137 | 0.0999 | under 0.1 |
| `kick_net_swapped_uv` | net kick, inputs swapped (uV) | comparator | 7.45 | 7.91 | 4.58 | 23.7 | under 100 |
| `enable_kick_uv` | step on the floating 2 pF when enabled (uV) | comparator | -8659 | -9386 | -8303 | -7485 |  |
| `swap_kick_uv` | step on the floating 2 pF when swapped (uV) | comparator | 381 | 19.1 | 461 | 238 |  |

These figures come from `python3 tools/run_blocks.py comparator` on the schematic with hand-written gates (91 transistors) and its estimated wire loads, which were removed when the comparator was drawn. The gates replaced the standard cells of the input selection, strobe buffer, set-reset latch and output buffer (109 transistors in all). The preamplifier and the StrongARM latch are unchanged, so the gain, the settling and the enabled current are those of the earlier netlist. The strobe now passes two inverters in place of four, which takes about 0.1 ns off the delay.

The break is timed at enable, at both swaps and at disable. A gate's drive is the larger of its NMOS gate voltage and vdd minus its PMOS gate voltage, and the break runs from the drive of the gate that turns off falling through half the supply to the drive of the other gate rising through it. A pass device with its channel near 0.6 V stops conducting before its drive falls to half the supply and starts only after it has risen past it, so a positive break means that inp and inm are never joined. The standard-cell netlist gave 0.081 ns at ff_cold in the same deck.

Each side turns its inm gate on PMOS first and its inp gate NMOS first. With the opposite assignment the peak kick at ff_cold was 0.110 mV (Design failures, section Kick from the order of the input gates). The order also makes the step on out at a swap 1.7 to 27 times smaller than with the standard cells, which gave 1117 uV at tt.

The comparator takes its tail bias from the bias block, whose reference current falls to 6.1 uA at ss_cold, so the enabled current and the preamplifier gain are lower than with a fixed 10 uA. The kick figures are measured on a floating 2 pF, where out is in the circuit held by the amplifier. The steps when the comparator is enabled or its inputs are swapped are charge moved onto out and must be restored by the amplifier before the next strobe.

The comparator is drawn in Magic (`layout/comparator.tcl`) and signed off on its own extraction by `signoff/comparator.toml`, whose decision time row runs the `comparator_decision` deck. It gave 0.994, 1.71, 1.68 and 0.610 ns at tt, ss_hot, ss_cold and ff_cold against 20 ns. The channel benches simulate its extraction with the fingers of each device group merged, 85 devices, of which three are the shorted dummies of the input pair and the swap gates.

The table below comes from a copy of the comparator deck that includes `build/extracted/comparator.merged.spice` in place of the schematic, run with `tools/run_blocks.py`. The extraction adds 21 fF to 25 fF to each of pa, pb, inp, inm, da and db, which lengthens the decision by 0.2 ns to 0.7 ns and slows the settling of the preamplifier. The kick stays under 0.1 mV at every corner. At tt without mismatch the comparator deck of the model bench finds a decision offset of 0.22 mV on the extraction, against 5 uV on the schematic, which calibration removes with the rest of the comparator offset.

| Figure | Meaning | Deck | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `wrong_decisions` | wrong decisions of five at 1 mV | comparator | 0 | 0 | 0 | 0 | 0 |
| `bbm_gap_ns` | shortest break between the two input gates of a side (ns) | comparator | 0.155 | 0.255 | 0.258 | 0.102 | more than 0 |
| `delay_max_ns` | largest strobe to cmp delay (ns) | comparator | 0.980 | 1.69 | 1.66 | 0.601 | under 20 at ss_cold |
| `preamp_gain` | preamplifier gain | comparator | 6.32 | 5.02 | 5.69 | 8.19 |  |
| `settle_error_uv` | preamplifier settling error at 50 ns, input-referred (uV) | comparator | 1.92 | 13.6 | 5.29 | 0.147 |  |
| `i_idle_ua` | supply current, idle and strobed (uA) | comparator | 1.16 | 0.983 | 0.882 | 1.37 |  |
| `kick_peak_mv` | peak kick on a floating 2 pF (mV) | comparator | 0.0438 | 0.0272 | 0.00904 | 0.0730 | under 0.1 |
| `kick_peak_swapped_mv` | peak kick, inputs swapped (mV) | comparator | 0.0440 | 0.0271 | 0.0161 | 0.0732 | under 0.1 |
| `kick_net_uv` | net kick per strobe (uV) | comparator | 5.82 | 6.38 | 3.34 | 21.4 | under 100 |
| `enable_kick_uv` | step on the floating 2 pF when enabled (uV) | comparator | -5486 | -6588 | -5590 | -3864 |  |
| `swap_kick_uv` | step on the floating 2 pF when swapped (uV) | comparator | -173 | -513 | -79.1 | -239 |  |

The input pair lies in one row, ABBAABBA between two dummies, with A on pa and B on pb. The latch, its output inverters and the two halves of the set-reset latch are placed and wired mirror-symmetric, because a coupling of 0.4 fF to one side alone moved the decision by more than 1 mV (Design failures, section Offset of the first drawn comparator). inp and inm run side by side between two vss tracks from the left edge to the swap gates, and strobe comes in along the top over a vdd track.

### clkgen

| Figure | Meaning | Deck | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `gap_bp_trk_ns` | early phase off to trk off (ns) | clkgen | 0.984 | 1.60 | 1.35 | 0.630 | 0.5 or more |
| `gap_trk_hold_ns` | trk off to hold on (ns) | clkgen | 1.48 | 2.51 | 1.97 | 0.913 | 0.5 or more |
| `gap_en_hold_ns` | channel gate off to hold on (ns) | clkgen | 1.12 | 1.95 | 1.45 | 0.672 | 0.5 or more |
| `gap_hold_bp_ns` | hold off to early phase on (ns) | clkgen | 1.04 | 1.76 | 1.37 | 0.647 | 0.5 or more |
| `gap_hold_trk_ns` | hold off to trk on (ns) | clkgen | 1.31 | 2.23 | 1.80 | 0.807 | 0.5 or more |
| `gap_hold_en_ns` | hold off to channel gate on (ns) | clkgen | 1.52 | 2.57 | 2.14 | 0.942 | 0.5 or more |
| `delay_clk_bp_ns` | falling clk to early phase off (ns) | clkgen | 0.102 | 0.166 | 0.169 | 0.065 |  |
| `delay_clk_hold_ns` | falling clk to hold on (ns) | clkgen | 2.72 | 4.55 | 3.74 | 1.70 |  |
| `delay_clk_trk_ns` | rising clk to trk on (ns) | clkgen | 1.72 | 2.90 | 2.47 | 1.06 |  |
| `en1_early_v` | en1 before the next track (V) | clkgen | 2.9e-05 | 2.4e-05 | 2.4e-05 | 3.7e-05 | 0 |
| `en0_en1_overlap_v` | lower of en0 and en1, at its peak (V) | clkgen | 9.3e-05 | 6.9e-05 | 6.5e-05 | 1.3e-04 | 0 |
| `en1_on_v` | en1 in the next track (V) | clkgen | 1.20 | 1.08 | 1.08 | 1.32 | vdd |
| `calt_early_v` | S_cal gate before its track (V) | clkgen | 0.0012 | 9.0e-04 | 0.0010 | 0.0016 | 0 |
| `en1_during_cal_v` | en1 while calibrating (V) | clkgen | 5.1e-06 | 3.9e-06 | 4.3e-06 | 6.6e-06 | 0 |
| `calt_on_v` | S_cal gate in its track (V) | clkgen | 1.20 | 1.08 | 1.08 | 1.32 | vdd |
| `trk_skipped_v` | trk in a skipped track, with strobe (V) | clkgen | 7.9e-05 | 5.9e-05 | 5.9e-05 | 1.1e-04 | 0 |
| `hold_skipped_min_v` | hold through the skipped track (V) | clkgen | 1.20 | 1.08 | 1.08 | 1.32 | vdd |
| `trk_skipped2_v` | trk in a skipped track, no strobe (V) | clkgen | 0.0011 | 8.2e-04 | 6.7e-04 | 0.0013 | 0 |
| `strobe_width_ns` | strobe width (ns) | clkgen | 50.0 | 50.0 | 49.9 | 50.0 |  |
| `strobe_idle_v` | strobe while strobe_en is low (V) | clkgen | 0.0077 | 0.0062 | 0.0058 | 0.010 | 0 |
| `trk_after_v` | trk after cal and skip are released (V) | clkgen | 1.20 | 1.08 | 1.08 | 1.32 | vdd |
| `en1_after_v` | en1 after release (V) | clkgen | 1.20 | 1.08 | 1.08 | 1.32 | vdd |
| `calt_after_v` | S_cal gate after release (V) | clkgen | 2.3e-06 | 3.9e-06 | 2.3e-06 | 1.6e-06 | 0 |
| `i_avg_ua` | supply current at 10 MHz (uA) | clkgen | 5.69 | 5.25 | 5.18 | 6.17 |  |

clkgen is built from 108 sg13_lv transistors in hand-written gates, in place of 51 standard cells with 310 transistors, which cuts the CPU time of a function run at tt from 186 s to 64 s. Each non-overlap gap comes from one long, narrow device that slows a single edge. The pull-up of late_b holds trk and the channel gates on behind bp, the pull-down of hold_start_b holds hold off behind trk_b, and the pull-down of early_b holds bp off behind hold_b. The channel gates end one stage after trk_b, so `gap_en_hold_ns` is the smallest gap before hold. The gaps are smallest at ff_cold and up to three times as large at ss_hot, where hold starts 4.6 ns after the falling clk edge. Every latch is a transmission gate with a weak inverter fed back, so it keeps its state however long the clock stops. An idle strobe moves by up to 10 mV at ff_cold, charge from the series stack of the strobe gate, far below the threshold of the comparator's strobe buffer.

The figures in this table come from `python3 tools/run_blocks.py clkgen`.

### bias

The bias alone converges to its biased operating point at every corner of its deck, the cold crossings among them, and a supply ramped from zero over 1 ms starts it once vdd passes about 0.4 V to 0.51 V. The figures come from `python3 tools/run_blocks.py bias --corners tt ss_cold ss_bcs_cold ff_wcs_cold ff_cold`. The zero-current state that the startup bench once printed at ss_cold is a state of the whole channel, whose operating point does not converge there.

| Figure | Meaning | Deck | tt | ss_cold | ss_bcs_cold | ff_wcs_cold | ff_cold |
|---|---|---|---:|---:|---:|---:|---:|
| `op_ibias_ua` | reference current at the operating point (uA) | bias | 10.2 | 6.08 | 7.75 | 9.10 | 11.5 |
| `op_vbn_v` | vbn at the operating point (V) | bias | 0.497 | 0.506 | 0.529 | 0.433 | 0.458 |
| `ramp_final_ua` | reference current at the end of the ramp (uA) | bias | 10.2 | 6.08 | 7.75 | 9.10 | 11.5 |
| `ramp_1ua_us` | time of the ramp when the current passes 1 uA (us) | bias | 345 | 475 | 472 | 306 | 304 |
| `ramp_1ua_vdd_v` | vdd when the current passes 1 uA (V) | bias | 0.414 | 0.513 | 0.510 | 0.404 | 0.401 |
| `ramp_settled_us` | last time the current is 5 % from its final value (us) | bias | 935 | 955 | 955 | 939 | 939 |

The current follows the supply to the end of the ramp, which sets `ramp_settled_us`.

## Noise

The noise of one held sample is an estimate from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The deck is a bench of the channel, benches/noise.sp, with the project's row `noise` (180 uV rms or less at every corner), so signoff runs it at every corner with the drawn blocks from their extractions. It holds the channel in each phase with DC levels on the switch gates and integrates the noise spectrum of each phase from 1 kHz to 100 GHz.

In track, channel 0 is on from its 1 kOhm source through pad_esd and its bootstrapped switch, S_bp holds x at vcm, and the other three channels and S_flip are off. The noise across Cs is the charge that S_bp samples when it opens. In hold, S_flip connects out to plate a, S_sum joins x to inn and Cls sits on vref, while the amplifier, with its own trim DAC at code 64 and its own bias, drives the 2 pF load. The whole band of the noise at out is integrated, because the SAR array samples a settled output. Each phase is run with the input, or the held output, at 0.3 V, 0.6 V and 0.9 V, and the largest figure is kept.

The hold loop moves the charge sampled across Cs to out with a gain of 1, so the track figure is referred to the input as it is and the hold figure at out is taken as input-referred. The input-referred noise is the root-sum-square of the two. The SNR is that of a full-scale 0.6 Vpp sine (0.212 V rms) against this noise alone, without quantization. The boost capacitors of the closed switches are set by 1 MOhm ties, which are kept out of the noise, and the loop levels by 1 GH returns, as in the stability bench. KLU is switched off in the deck, because it breaks `.noise`.

Each hold run writes its integrated noise, with every device's sources, to an ASCII rawfile in the run folder. tools/noise_rank.py, the bench's post step, takes the level with the largest hold figure, adds each device's sources in power, fails unless they add up to the total within 0.1 %, and prints the ten largest devices with their nets, the share of each block, and the input pair's share as `pair_share_pct`.

These figures come from the CI run of commit 5a1ab41:

| Figure | Meaning | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---:|---:|---:|---:|---|
| `track_noise_uv` | noise across Cs as S_bp opens (uV rms) | 64.4 | 67.4 | 54.3 | 59.5 |  |
| `source_noise_uv` | share of the 1 kOhm source in it (uV rms) | 50.6 | 50.7 | 40.7 | 47.8 |  |
| `hold_noise_uv` | noise at out in hold (uV rms) | 263 | 267 | 217 | 259 |  |
| `total_noise_uv` | input-referred noise of one held sample (uV rms), row `noise` | 270 | 275 | 223 | 265 | 180 |
| `snr_db` | SNR for a 0.6 Vpp sine against that noise (dB) | 57.9 | 57.7 | 59.5 | 58.1 |  |
| `ktc_uv` | kT/C of Cs alone (uV rms) | 64.6 | 67.4 | 54.4 | 59.9 | 64 |
| `rppd_ktc_ratio` | kT/C of the pad resistor into a copy of Cs, against an ideal resistor | 0.997 | 0.998 | 0.998 | 0.997 | 1 |
| `pair_share_pct` | the input pair's share of the hold noise power (%) | 23.4 | 24.3 | 22.8 | 22.0 |  |
| `ibias_ua` | bias reference current of the hold amplifier (uA) | 10.2 | 8.98 | 6.08 | 11.5 |  |

The track figure is within 0.7 % of the kT/C of Cs alone, and the 1 kOhm source gives 57 % to 65 % of its power. The hold figure is about four times larger, so the amplifier, with its trim DAC and bias, sets the noise of the sample rather than the sampling capacitor. At tt the amplifier makes 84 % of the hold noise power (its input pair 23 %, the largest folding sink 10 %), the trim DAC 12 % and th_switches, mostly S_sum, 3 %. The rppd check shows that the kit's poly resistor makes its thermal noise in `.noise`. Its ratio falls short of 1 only because the band ends at 100 GHz, which cuts more from the 200 Ohm resistor than from the 1 kOhm one. The design failures note on the low-noise hold loop gives the attempts to lower the hold figure.

## Wire resistance of the amplifier

CI simulates the drawn amplifier on Magic's extraction with capacitance only. Once for each drawing of the amplifier, outside CI, you extract it with wire resistance as well and simulate it against its schematic:

```
make rc-check
```

The target draws the blocks and makes the extractions of CI if they are missing, then runs `tools/rc_check.py`. The script writes a copy of `signoff/amp.toml` whose amp cell has `parasitics = "rc"` to `build/rc/extract.toml` and extracts the amplifier from it with `signoff extract` into `build/rc/extracted/amp.spice`. The netlist that CI simulates, `build/extracted/amp.spice`, is left as it is, and the script fails if it changes. It then runs these benches with `signoff sim`, on two cores:

| Bench | Netlists of the amplifier | Corners |
|---|---|---|
| `amp_offset` | schematic, C extraction, RC extraction | tt, ss_hot, ss_cold, ff_cold |
| `amp_loop` | schematic, C extraction, RC extraction | tt, ss_hot, ss_cold, ff_cold |
| `stability` (whole channel) | RC extraction | ff_cold at 85 C and 1.08 V, as the row `stability_fast_hot_low` |

The RC runs take the amplifier from configuration copies in `build/rc/` whose amp cell names the RC netlist with `extracted =`, which signoff accepts only when the netlist matches the schematic. In the stability run the other drawn blocks are the merged extractions of CI. The RC netlist is simulated one device a finger, because its fingers end on separate wire nodes and can't be merged. The offset deck is not a bench of `signoff/amp.toml`, so the script adds it to its own copies.

The script prints every figure, the limits and the commands that it ran, and keeps them in `build/rc/table.md`, with the output of each command in `build/rc/logs/` and each run in `build/rc/runs/`. It exits non-zero when a run fails or prints no figure, and also when a limit is missed. The last line says which. The stability run of the whole channel takes most of the time.

The `amp_offset` deck holds the amplifier in unity gain, with inn on out, inp on vcm (0.3 V), the trim DAC at code 64 and the 2 pF cap_cmim of `amp_loop`, so out sits at 0.3 V. It solves the operating point at the corner's temperature and then sweeps the temperature from -40 C to 85 C in 5 C steps at the corner's process and supply. Every run is without mismatch, so the schematic's offset is the systematic offset alone. The capacitance changes no DC level, so the C extraction must give the schematic's offset within a fraction of a microvolt. A larger difference there points at a device or a connection that differs, not at the wires.

| Figure | Meaning | Limit |
|---|---|---|
| `offset_mv` | out minus inp at the corner's temperature (mV) |  |
| `offset_cold_mv` | the same at -40 C (mV) |  |
| `offset_hot_mv` | the same at 85 C (mV) |  |
| `drift_uv_per_c` | offset at 85 C minus offset at -40 C, over 125 C, where the tt column is the drift at the typical process (uV/C) |  |
| `drift_span_mv` | largest minus smallest offset over the sweep (mV) |  |
| layout share | `offset_mv` of the RC extraction minus that of the schematic (mV) | within 0.3 mV either way at every corner |
| `phase_margin_deg` (`amp_loop`) | phase margin of the amplifier alone, RC extraction (deg) | at least 55, as the row `phase_margin` |
| `phase_margin_deg` (`stability`) | smallest margin of the hold and track loops of the channel, RC extraction (deg) | at least 55, as the row `stability_fast_hot_low` |

The script also prints the share of the C extraction, the layout share of the cold, hot and drift figures, and the DC gain, unity-gain frequency and out level of `amp_loop` on each netlist. The limits of the two phase margins are read from the rows in `signoff/amp.toml` and `signoff/muxsampler.toml`.

Magic's resistance extraction of the same layout is not repeatable node for node, because a coupling capacitor can land on another piece of the same net. Between two runs of `make rc-check` on the amplifier of commit 6fbdb52 the phase margins of `amp_loop` moved by 0.01 deg, so read the figures to about that step.

### Results

These figures come from `make rc-check` on commit 4b180b3, the redrawn amplifier (455 devices and 4,236 wire resistors in the RC extraction). Every limit is met.

| Figure | Netlist | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---:|---:|---:|---:|---|
| `offset_mv` | schematic | -1.396 | -0.854 | -0.432 | -1.690 |  |
| `offset_mv` | C extraction | -1.396 | -0.854 | -0.432 | -1.690 |  |
| `offset_mv` | RC extraction | -1.373 | -0.833 | -0.423 | -1.660 |  |
| layout share of `offset_mv` | RC minus schematic | 0.023 | 0.020 | 0.009 | 0.030 | within 0.3 |
| layout share at -40 C | RC minus schematic | 0.018 | 0.009 | 0.009 | 0.030 |  |
| layout share at 85 C | RC minus schematic | 0.027 | 0.020 | 0.020 | 0.034 |  |
| `drift_uv_per_c` | schematic | -5.74 | -3.38 | -3.38 | -8.67 |  |
| `drift_uv_per_c` | RC extraction | -5.67 | -3.29 | -3.29 | -8.63 |  |
| `phase_margin_deg` (`amp_loop`) | schematic | 67.41 | 66.17 | 66.65 | 67.37 |  |
| `phase_margin_deg` (`amp_loop`) | C extraction | 62.49 | 61.57 | 61.41 | 62.11 |  |
| `phase_margin_deg` (`amp_loop`) | RC extraction | 63.00 | 62.24 | 61.95 | 62.18 | 55 or more |
| `ugb_mhz` (`amp_loop`) | RC extraction | 87.6 | 62.0 | 62.9 | 129.6 |  |

The whole channel's `stability` bench on the RC extraction at ff_cold with 85 C and 1.08 V gave 57.33 degrees (hold loop) and 68.82 degrees (track loop), against 55 degrees.

Magic's resistance extraction of the first drawing of the amplifier (commit 6fbdb52, rows ABABAB and ABAB, one 0.32 um Metal3 rail a supply with one pin) gave a layout share of -2.06 mV, -1.73 mV, -1.23 mV and -2.40 mV at the four corners, a drift of 9.68 uV/C against 5.74 uV/C for the schematic at tt, a phase margin of 56.4 to 58.9 degrees in `amp_loop` and 53.42 degrees in `stability` at ff_cold with 85 C and 1.08 V. The resistance of the supply wires, 16 Ohm to 90 Ohm from the pins to the devices, lowered top_a and top_b by about 21 mV. The redrawn amplifier brings the share under 0.03 mV and its drift under 0.01 mV from -40 C to 85 C.

## Budgets not met and checks left out

These figures miss their budget in the runs above:

- The bootstrapped switch holds no device within 1.32 V at ff_cold with a 0.9 V input. Gate to bulk reaches 2.03 V on XMs, XMin1 and XMin2, and gate to source or drain 1.34 V and drain to source 1.35 V from supply overshoot. Every gate to channel voltage stays under the 1.65 V limit of the process.
- The off capacitance at vin of the bootstrapped switch is 17.8 fF to 18.8 fF against 15 fF. The vout side, on plate a, meets it.
- The trim step is not the same at every corner: 0.285 mV at ff_cold and 0.361 mV at ss_cold against 0.3 mV. The span stays above 15 mV each way.

The block benches leave these checks to the channel benches or do not make them: mismatch, the rail clamp on a supply ramp and a discharge, the on-resistance and capacitance of S_bp, S_sum and the level shift in th_switches, the start-up of the bias and the stability of the hold loop. Only `bootswitch_off` and `pad_esd` run at ff_hot.

## Crossings of the ranges

The locked corners pair slow devices with worst-case passives and 1.08 V, and fast devices with best-case passives, 1.32 V and -40 C. Before the corners are closed, the shortest bench of each block is run once at the crossings that the specification's ranges also allow:

| Crossing | Corner | MOS and diodes | Resistors, capacitors, HBT | Temperature | Supply |
|---|---|---|---|---|---|
| slow and cold | ss_cold | ss | wcs | -40 C | 1.08 V |
| fast and hot at low supply | ff_hot_low | ff | bcs | 85 C | 1.08 V |
| slow devices with best-case passives | ss_bcs_hot, ss_bcs_cold | ss | bcs | 85 C, -40 C | 1.08 V |
| fast devices with worst-case passives | ff_wcs_hot, ff_wcs_cold | ff | wcs | 85 C, -40 C | 1.32 V |

Slow and cold is the locked corner ss_cold itself. The other corners are named entries in `CORNERS` of `tools/run_blocks.py`. A crossing corner runs only when you name it with `--corners`, and then on every deck you give, whether its corners line lists it or not. An unknown corner name stops the runner. In `signoff sim`, fast and hot at low supply is ff_cold with `--at temp=85 --at vdd=1.08`. Give `--at` once for each name, because a comma in its value makes a sweep of that name. `signoff sim` sets only the supply and temperature, so the passive crossings are run by `tools/run_blocks.py`.

At the passive crossings the supply follows the process as in the locked corners. Low supply is worst for the speed and headroom budgets that bind on slow devices, and high supply for the stress, leakage and non-overlap budgets that bind on fast ones. The temperature is the end that is worst for the budget of the block:

| Block | Bench | Slow, bcs | Fast, wcs | Reason |
|---|---|---|---|---|
| pad_esd | pad_esd | 85 C | 85 C | leakage and pad capacitance are largest hot |
| bootswitch | bootswitch_ron, bootswitch_off, bootswitch_stress | 85 C | 85 C and -40 C | Ron is highest where mobility is lowest, leakage is highest hot, and the boosted gate rises most cold |
| sampcap, th_switches | track_hold | -40 C | 85 C | S_cal and the hold step settle slowest at ss_cold, and fast devices are slowest hot |
| amp | stability, track_hold | -40 C | 85 C | as for track_hold |
| bias | startup | -40 C | -40 C | the reference current, and with it the start-up drive, is lowest cold |
| trimdac | trimdac_codes | -40 C | -40 C | the step is furthest above 0.3 mV at ss_cold, and the span is smallest at ff_cold |
| comparator | comparator | 85 C | -40 C | the preamplifier gain is lowest at ss_hot, and the kick is largest at ff_cold |
| clkgen | clkgen | -40 C | -40 C | the non-overlap gaps are smallest cold |

Where a channel bench covers the block, it was run through `signoff sim` at ss_cold and ff_hot_low: stability for amp, startup for bias, and channel for clkgen and the mux switches. The block decks were run at the same two corners as well, so each table below has a figure at every crossing. The three bootswitch decks take seconds each, so the one whose budget binds was run at each crossing: `bootswitch_ron` on slow devices, `bootswitch_off` hot and `bootswitch_stress` at ff_wcs_cold.

The stability and startup benches need the leaf netlists, which `signoff sim` supplies. For the passive crossings, a copy of each deck with the leaf netlists included below its title line was written to `build/crossings/decks/` and run by `tools/run_blocks.py`. At ss_cold the copies give 63.57 deg and 0.952 us, and `signoff sim` gives 63.568 deg and 0.952 us.

Every run is a nominal one on the schematic netlists of commit 3e1198f, with their wire loads, and the channel benches check the track loop as well as the hold loop. These commands made the figures, at most two ngspice runs at once:

```
signoff sim signoff/muxsampler.toml stability startup channel --corner ss_cold -j 1 --out build/crossings/ss_cold
signoff sim signoff/muxsampler.toml stability startup channel --corner ff_cold --at temp=85 --at vdd=1.08 -j 1 --out build/crossings/ff_hot_low
python3 tools/run_blocks.py pad_esd trimdac_codes comparator track_hold --corners ss_cold --jobs 1 --build build/blocks/ss_cold
python3 tools/run_blocks.py bootswitch_ron clkgen ../stability ../startup --corners ss_cold --jobs 2 --build build/blocks/ss_cold_b
mkdir -p build/crossings/decks
for b in stability startup; do { head -1 benches/$b.sp; for c in pad_esd bootswitch sampcap th_switches amp bias trimdac comparator clkgen; do echo ".include netlist/$c.spice"; done; tail -n +2 benches/$b.sp; } > build/crossings/decks/$b.sp; done
python3 tools/run_blocks.py ../../build/crossings/decks/stability ../../build/crossings/decks/startup --corners ss_cold --jobs 1 --build build/blocks/ss_cold_check
python3 tools/run_blocks.py pad_esd bootswitch_off trimdac_codes comparator track_hold clkgen --corners ff_hot_low --jobs 1 --build build/blocks/ff_hot_low
python3 tools/run_blocks.py pad_esd bootswitch_off bootswitch_ron comparator --corners ss_bcs_hot --jobs 2 --build build/blocks/ss_bcs_hot
python3 tools/run_blocks.py track_hold trimdac_codes clkgen ../../build/crossings/decks/stability ../../build/crossings/decks/startup --corners ss_bcs_cold --jobs 2 --build build/blocks/ss_bcs_cold
python3 tools/run_blocks.py pad_esd bootswitch_off track_hold ../../build/crossings/decks/stability --corners ff_wcs_hot --jobs 2 --build build/blocks/ff_wcs_hot
python3 tools/run_blocks.py trimdac_codes comparator clkgen bootswitch_stress ../../build/crossings/decks/startup --corners ff_wcs_cold --jobs 2 --build build/blocks/ff_wcs_cold
```

In the fourth command `../stability` and `../startup` failed on the missing leaf cells, which led to the copies. Its `bootswitch_ron` and `clkgen` runs passed. Every other run passed.

The budgets are those of the design, as in the results above. A blank cell is a crossing at which the deck was not run.

### pad_esd at the crossings

| Figure | Meaning | Deck | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_hot | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `cpad_max_ff` | largest pad capacitance, 0.3 V to 0.9 V (fF) | pad_esd | 98.6 | 93.8 | 95.9 | 97.1 | under 400 |
| `dcdv_ff_per_v` | dC/dV, 0.3 V to 0.9 V (fF/V) | pad_esd | -1.40 | -1.54 | -0.687 | -2.71 | within +/-30 |
| `ileak_0v3_na` | pad leakage at 0.3 V (nA) | pad_esd | 7.6e-07 | 0.583 | 0.0719 | 0.599 | under 3 |
| `ileak_0v9_na` | pad leakage at 0.9 V (nA) | pad_esd | 3.5e-06 | 0.507 | 0.0592 | 0.534 | under 3 |
| `iclamp_vdd_na` | rail clamp current from vdd (nA) | pad_esd | 2.1e-06 | 2.97 | 0.130 | 3.28 |  |
| `rseries_ohm` | series resistor (Ohm) | pad_esd | 216 | 182 | 182 | 218 | about 200 |

### bootswitch at the crossings

| Figure | Meaning | Deck | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_hot | ff_wcs_cold | Budget |
|---|---|---|---:|---:|---:|---:|---:|---|
| `ron_max_ohm` | largest Ron, 0.3 V to 0.9 V (Ohm) | bootswitch_ron | 80.7 |  | 87.3 |  |  | under 100 |
| `dron_ohm` | Ron change, 0.3 V to 0.9 V (Ohm) | bootswitch_ron | 23.6 |  | 22.5 |  |  | under 40 |
| `vgs_min_v` | smallest boosted Vgs (V) | bootswitch_ron | 0.956 |  | 0.935 |  |  |  |
| `cin_off_ff` | off capacitance at vin (fF) | bootswitch_off |  | 17.8 | 18.2 | 18.4 |  |  |
| `cout_off_ff` | off capacitance at vout (fF) | bootswitch_off |  | 12.1 | 12.3 | 12.1 |  | under 15 |
| `ileak_max_na` | largest leakage from vin (nA) | bootswitch_off |  | 1.06 | 0.0228 | 1.06 |  | under 3 |
| `vgate_max_0v9_v` | largest gate to source or drain, vin 0.9 V (V) | bootswitch_stress |  |  |  |  | 1.34 | 1.32 |
| `vds_max_0v9_v` | largest drain to source, vin 0.9 V (V) | bootswitch_stress |  |  |  |  | 1.35 | 1.32 |
| `vgb_max_0v9_v` | largest gate to bulk, vin 0.9 V (V) | bootswitch_stress |  |  |  |  | 2.06 | 1.32 |
| `vgb_max_1v32_v` | largest gate to bulk, vin 1.32 V (V) | bootswitch_stress |  |  |  |  | 2.47 |  |
| `vds_max_1v32_v` | largest drain to source, vin 1.32 V (V) | bootswitch_stress |  |  |  |  | 1.72 |  |

### sampcap and th_switches at the crossings

| Figure | Meaning | Deck | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `cal_start_v` | plate a when S_cal closes (V) | track_hold | 0.784 | 0.578 | 0.765 | 0.519 |  |
| `cal_settle_ns` | S_cal settling to 50 uV (ns) | track_hold | 28.0 | 8.75 | 23.1 | 5.75 | within the track, about 46 |
| `cal_error_uv` | plate a minus vref at 147.4 ns (uV) | track_hold | 0.219 | 0.0180 | 0.00558 | 0.126 | under 50 |

### amp at the crossings

| Figure | Meaning | Deck | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `phase_margin_deg` | smallest phase margin, hold and track loops (deg) | stability | 63.6 | 10.4 | 58.5 | 60.4 | 60 (row: 55) |
| `track_margin_deg` | phase margin of the track loop (deg) | stability | 69.7 | 69.7 | 66.1 | 75.9 |  |
| `ugb_min_mhz` | smallest unity-gain frequency (MHz) | stability | 36.8 | 14.7 | 47.5 | 47.4 |  |
| `settle_step_ns` | hold step 0.3 V to 0.9 V, settling to 60 uV (ns) | track_hold | 37.2 | 22.7 | 28.8 | 22.1 | under 40 |
| `error40_step_uv` | same step, error 40 ns into hold (uV) | track_hold | 23.6 | 13.6 | 27.5 | 27.7 | under 60 |
| `settle_0v9_ns` | hold from vref park to 0.9 V, settling to 60 uV (ns) | track_hold | 28.3 | 17.7 | 19.5 | 18.6 |  |
| `settle_0v3_ns` | hold from vref park to 0.3 V, settling to 60 uV (ns) | track_hold | 26.0 | 16.2 | 18.4 | 20.7 |  |
| `held_error_0v9_mv` | held output minus 0.9 V, trim 64 (mV) | track_hold | 0.407 | -0.828 | 0.678 | -2.12 |  |
| `held_error_0v3_mv` | held output minus 0.3 V, trim 64 (mV) | track_hold | 0.521 | -0.454 | 0.806 | -1.82 |  |

### bias at the crossings

| Figure | Meaning | Deck | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `startup_us` | start-up from the supply ramp to within 5% (us) | startup | 0.952 | 0.918 | 0.953 | 0.935 | under 2 (row: 5) |
| `ibias_ua` | bias reference current (uA) | startup | 6.08 | 13.1 | 7.75 | 9.10 |  |
| `op_ibias_ua` | bias current at the operating point of the whole channel, before that figure left the startup bench (uA) | startup | 1.4e-09 | 13.1 | 1.2e-08 | 9.10 |  |

### trimdac at the crossings

| Figure | Meaning | Deck | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `down_mv` | offset change from code 64 to 0 (mV) | trimdac_codes | 23.0 | 21.1 | 24.3 | 17.2 | 15 or more |
| `up_mv` | offset change from code 64 to 127 (mV) | trimdac_codes | 22.8 | 20.8 | 24.0 | 16.9 | 15 or more |
| `step_mean_mv` | mean step (mV) | trimdac_codes | 0.361 | 0.330 | 0.380 | 0.268 | 0.3 |
| `dnl_max_lsb` | largest DNL (steps) | trimdac_codes | 0.0552 | 0.0407 | 0.0616 | 0.0346 |  |
| `monotonic` | 1 when every step is positive | trimdac_codes | 1 | 1 | 1 | 1 | 1 |
| `offset_code64_mv` | amplifier offset at code 64 (mV) | trimdac_codes | -0.494 | -1.93 | -0.417 | -1.77 |  |
| `ibias_ua` | bias reference current (uA) | trimdac_codes | 6.08 | 13.1 | 7.75 | 9.10 |  |

### comparator at the crossings

| Figure | Meaning | Deck | ss_cold | ff_hot_low | ss_bcs_hot | ff_wcs_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `wrong_decisions` | wrong decisions of five at 1 mV | comparator | 0 | 0 | 0 | 0 | 0 |
| `delay_max_ns` | largest strobe to cmp delay (ns) | comparator | 1.07 | 0.794 | 1.11 | 0.441 | under 20 |
| `preamp_gain` | preamplifier gain | comparator | 5.71 | 4.91 | 4.86 | 8.52 |  |
| `settle_error_uv` | preamplifier settling error at 50 ns, input-referred (uV) | comparator | 1.85 | 0.145 | 0.0533 | 2.57 |  |
| `i_enabled_ua` | supply current, enabled and strobed (uA) | comparator | 27.8 | 60.2 | 50.0 | 44.6 |  |
| `kick_peak_mv` | peak kick on a floating 2 pF (mV) | comparator | 0.0138 | 0.249 | 0.0495 | 0.0709 | under 0.1 |
| `kick_net_uv` | net kick per strobe (uV) | comparator | 4.76 | 12.9 | 11.1 | 18.7 | under 100 |
| `kick_peak_swapped_mv` | peak kick, inputs swapped (mV) | comparator | 0.0137 | 0.251 | 0.0504 | 0.0742 | under 0.1 |
| `kick_net_swapped_uv` | net kick, inputs swapped (uV) | comparator | 4.26 | 11.9 | 10.2 | 18.1 | under 100 |

The table above holds the standard-cell comparator. The copy of the deck on the drawn comparator's merged extraction, run with `python3 tools/run_blocks.py` at ff_hot_low, ss_bcs_hot and ff_wcs_cold, gives no wrong decision, a largest delay of 1.70 ns and a peak kick of 0.179 mV, 0.0347 mV and 0.0516 mV, so the kick at ff_hot_low still misses the budget.

### clkgen at the crossings

| Figure | Meaning | Deck | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_cold | Budget |
|---|---|---|---:|---:|---:|---:|---|
| `break_ns` | old channel's gate off to the new one's on (ns) | channel | 50.2 | 50.2 |  |  | 0.5 or more |
| `gap_bp_trk_ns` | early phase off to trk off (ns) | clkgen | 1.35 | 1.05 | 1.25 | 0.673 | 0.5 or more |
| `gap_trk_hold_ns` | trk off to hold on (ns) | clkgen | 1.97 | 1.59 | 1.84 | 0.967 | 0.5 or more |
| `gap_en_hold_ns` | channel gate off to hold on (ns) | clkgen | 1.45 | 1.21 | 1.34 | 0.720 | 0.5 or more |
| `gap_hold_bp_ns` | hold off to early phase on (ns) | clkgen | 1.37 | 1.14 | 1.29 | 0.680 | 0.5 or more |
| `gap_hold_trk_ns` | hold off to trk on (ns) | clkgen | 1.80 | 1.41 | 1.69 | 0.854 | 0.5 or more |
| `gap_hold_en_ns` | hold off to channel gate on (ns) | clkgen | 2.14 | 1.61 | 2.00 | 0.998 | 0.5 or more |
| `delay_clk_hold_ns` | falling clk to hold on (ns) | clkgen | 3.74 | 2.89 | 3.49 | 1.81 |  |
| `en0_en1_overlap_v` | lower of en0 and en1, at its peak (V) | clkgen | 6.5e-05 | 1.0e-04 | 7.5e-05 | 1.1e-04 | 0 |
| `trk_skipped_v` | trk in a skipped track, with strobe (V) | clkgen | 5.9e-05 | 9.3e-05 | 7.4e-05 | 8.3e-05 | 0 |
| `strobe_idle_v` | strobe while strobe_en is low (V) | clkgen | 0.0058 | 0.0087 | 0.0060 | 0.0099 | 0 |
| `en1_after_v` | en1 after release (V) | clkgen | 1.08 | 1.08 | 1.08 | 1.32 | vdd |
| `i_avg_ua` | supply current at 10 MHz (uA) | clkgen | 5.18 | 5.44 | 4.51 | 6.98 |  |

The bias reference current at each crossing is in the `ibias_ua` row of the bias table, and `track_hold` and `trimdac_codes` print the same value. The channel change (`break_ns`) was run only where `signoff sim` reaches.

The clkgen rows and `break_ns` come from the transistor-level clkgen of 108 devices described above, not from the netlists of commit 3e1198f. These commands made them:

```
python3 tools/run_blocks.py clkgen --corners ss_cold ff_hot_low ss_bcs_cold ff_wcs_cold --jobs 1 --build build/blocks/crossings_clkgen
signoff sim signoff/muxsampler.toml channel --corner ss_cold
signoff sim signoff/muxsampler.toml channel --corner ff_cold --at temp=85 --at vdd=1.08
```

### Budgets missed at the crossings

These figures miss their budget at a crossing:

- The hold loop has 10.4 deg of phase margin at ff_hot_low, against 55 deg in the stability row and 60 deg in the design (out at 0.9 V, 32.1 deg at 0.75 V and 58.2 deg at 0.6 V). The likely cause is the bench. It charges the boost capacitor of S_flip through a 1 GOhm tie to out plus vdd, and at ff and 85 C the switch leaks about 0.9 nA from that capacitor. At the operating point the boosted gate then sits only 0.20 V above out at 0.9 V (0.34 V at 0.75 V), so S_flip is nearly off in the loop that is analysed. In the circuit the capacitor is recharged in every track and loses about 0.1 mV to that leakage in a 49 ns hold. A copy of the deck with a 1 MOhm tie gives 60.0 deg at ff_hot_low and 67.8 deg at ff_wcs_hot, where the 1 GOhm tie gives 60.4 deg. The stability bench now uses a 1 MOhm tie, and the case is kept as the project's row `stability_fast_hot_low` (ff_cold at 85 C and 1.08 V). With the extracted core that row gave 56.9 deg (`signoff sim signoff/muxsampler.toml stability --corner ss_cold,ff_cold,tt,ss_hot`, with the amplifier extracted one device a finger), and the whole CI run gives its figure in the README.
- The hold loop has 58.5 deg at ss_bcs_cold, against 60 deg in the design. The stability row of 55 deg is met. The best-case passives make the Miller capacitor and the nulling resistor smaller and raise the bias current from 6.08 uA to 7.75 uA, so the unity-gain frequency of the hold loop rises from 59 MHz at ss_cold to 80 MHz, nearer the output pole.
The misses below stand in the pending list.

- The peak kick of the comparator is 0.249 mV at ff_hot_low (0.251 mV with swapped inputs) against 0.1 mV, measured on a floating node. The net kick is 13 uV. The kick is -0.25 mV at the rising strobe edge and +0.20 mV at the falling one, and decays within about 20 ns. The likely cause is the cascodes of the preamplifier, whose gates are on vdd. At 1.08 V and 85 C their sources sit at 0.54 V and the tail at 0.38 V, so the input pair has 0.16 V across it (0.49 V at ff_cold). At the strobe the cascode source then moves 14 mV for a 40 mV step at the preamplifier output, against 6 mV for 71 mV at ff_cold, and the step reaches inp through the input devices.
- At ss_cold and ss_bcs_cold the operating point of the startup bench held the bias at nearly zero current (`op_ibias_ua` of 1.4e-09 uA and 1.2e-08 uA). That is the whole channel's operating point, which does not converge there: gmin and source stepping fail on the floating capacitor plates, and the transient operating point that ngspice falls back to stops short of the biased state. The bias deck above converges to 6.08 uA and 7.75 uA at those corners, so the startup bench no longer prints that figure. The supply ramp starts the bias within 0.953 us at every crossing.
- The trim step is 0.268 mV at ff_wcs_cold and 0.380 mV at ss_bcs_cold against 0.3 mV. The span stays above 15 mV each way, by 1.9 mV at ff_wcs_cold.
- The off capacitance at vin of the bootstrapped switch is 17.8 fF to 18.4 fF against 15 fF, as at the locked corners.
- At ff_wcs_cold with a 0.9 V input, gate to bulk reaches 2.06 V, gate to source or drain 1.34 V and drain to source 1.35 V, against 1.32 V. The worst-case boost capacitor lifts the gate 0.03 V higher than at ff_cold.

The margins at ff_hot_low and ff_wcs_hot in the first item come from copies of the stability deck in `build/crossings/diag/`, with the tie changed and the netlists of commit 3e1198f. The comparator node voltages come from a copy of the comparator deck there that saves the preamplifier nodes, run at ff_hot_low and ff_cold.

### Checks left out at the crossings

These were not run at the crossings: the passive crossings at the other temperature, every mismatch sample, `pad_hd2`, `bootswitch_off` at ss_cold (its deck does not list ss_cold), `bootswitch_ron` on fast devices, `bootswitch_stress` outside ff_wcs_cold, the channel change at the passive crossings, and the channel benches that simulate the whole channel (function, calibration, sfdr, psrr, crosstalk, leakage, power and trimrange).
