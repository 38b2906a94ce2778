# Solver tolerance

Every channel bench takes its relative tolerance from the `reltol` entry of `[vars]` in signoff/muxsampler.toml (3e-4), which `[spice]` passes to ngspice, unless its deck sets its own. The function, supply rejection, crosstalk and trim range decks set reltol 1e-3 (COARSE_BENCHES in tools/gen_benches.py), and the agreement bench takes its transistor record at 3e-5. The benches use gear integration, `xtrtol` of 7 and a 5 ns largest step, as doc/failures.md explains.

## Study

`tools/convergence.py run -j 8` (what `make convergence` runs, with eight jobs) ran the sfdr and calibration benches at tt and ss_cold with reltol of 3e-5, 3e-4 and 1e-3, and the supply rejection bench at ss_cold and the crosstalk bench at tt with 3e-4 and 1e-3, with `signoff sim` on the channel with its drawn blocks extracted, nominal devices (`--samples 0`) and one ngspice thread each, eight runs at a time on the 8-core machine. Study copies of the decks drop their own tolerance, so `-D reltol` sets it. `tools/convergence.py table` wrote the tables below from the run folders in build/study. For the calibration bench, the held-sample columns compare the two trimmed samples that make `offset_mv`.

| Bench | Corner | reltol | CPU time (s) | Figure | Held samples against 3e-5, mean (uV) | rms (uV) |
|---|---|---|---:|---|---:|---:|
| sfdr | tt | 3e-5 | 1086 | SFDR 92.81 dB | 0.00 | 0.00 |
| sfdr | tt | 3e-4 | 490 | SFDR 91.03 dB | -89.04 | 93.16 |
| sfdr | tt | 1e-3 | 313 | SFDR 79.16 dB | -185.79 | 199.04 |
| sfdr | ss_cold | 3e-5 | 1343 | SFDR 78.52 dB | 0.00 | 0.00 |
| sfdr | ss_cold | 3e-4 | 555 | SFDR 79.57 dB | -125.95 | 136.17 |
| sfdr | ss_cold | 1e-3 | 342 | SFDR 76.09 dB | -322.74 | 334.59 |
| calibration | tt | 3e-5 | 444 | offset 0.257 mV, raw 5.083 mV | 0.00 | 0.00 |
| calibration | tt | 3e-4 | 214 | offset 0.169 mV, raw 4.994 mV | -88.30 | 88.30 |
| calibration | tt | 1e-3 | 132 | offset 0.078 mV, raw 4.835 mV | -179.17 | 179.18 |
| calibration | ss_cold | 3e-5 | 554 | offset 0.069 mV, raw 4.795 mV | 0.00 | 0.00 |
| calibration | ss_cold | 3e-4 | 246 | offset -0.068 mV, raw 4.685 mV | -137.41 | 137.41 |
| calibration | ss_cold | 1e-3 | 161 | offset 0.438 mV, raw 4.460 mV | 368.52 | 368.53 |

| Bench | Corner | reltol | CPU time (s) | Figures |
|---|---|---|---:|---|
| psrr | ss_cold | 3e-4 | 183 | psrr_db not printed |
| psrr | ss_cold | 1e-3 | 307 | psrr_db 49.97 |
| crosstalk | tt | 3e-4 | 845 | crosstalk_dbc -93.27, floor_dbc -102.04 |
| crosstalk | tt | 1e-3 | 515 | crosstalk_dbc -94.37, floor_dbc -109.48 |

The supply rejection run at ss_cold with 3e-4 stopped at 8.01 us, a rising clk edge, with "Timestep too small" at vref, and gave no figure. The CI run of commit e213f5a failed the same way at that corner.

## Choice

The SFDR needs 3e-4. At 1e-3 the held samples move by 0.2 mV to 0.33 mV rms against 3e-5, and the SFDR falls by 13.7 dB at tt and 2.4 dB at ss_cold, so the figure would measure the solver. At 3e-4 it lies within 1.8 dB of the 3e-5 run at tt and 1.1 dB at ss_cold.

The calibration, function and trim range benches judge held samples against limits of 1.5 mV, 3 mV and 15 mV. At 1e-3 the calibrated offset moved by 0.18 mV at tt and 0.37 mV at ss_cold against 3e-5, and the raw offset by 0.25 mV and 0.34 mV, and these runs took 0.62 to 0.65 times the CPU time of a 3e-4 run. The function and trim range benches run at 1e-3, where that error is small against their limits. The calibration bench ran at 1e-3 in the CI run of commit cb06e90 and one of its 24 runs stopped on a time step collapse (doc/failures.md), so it stays at 3e-4, where all 24 ran through in the CI run of commit e213f5a. Its offset figures then carry up to about 0.14 mV of solver error.

The supply rejection and crosstalk benches read one bin of a 64-point record. At 1e-3 the crosstalk at tt was -94.4 dBc against -93.3 dBc at 3e-4, with floors of -109.5 dBc and -102.0 dBc, and the run took 0.61 times the CPU time. The supply rejection at ss_cold ran through at 1e-3 (50.0 dB) where 3e-4 stopped.

The agreement row compares spurs near -92 dBc, where 3e-4 and 1e-4 still move the record, so its transistor record runs at 3e-5 (1,086 s of CPU at tt in this study).
