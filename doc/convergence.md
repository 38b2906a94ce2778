# Solver tolerance

Every channel bench takes its relative tolerance from the `reltol` entry of `[vars]` in signoff/muxsampler.toml, which `[spice]` passes to ngspice. The benches use gear integration, `xtrtol` of 7 and a 5 ns largest step, as doc/failures.md explains. The tolerance was chosen by running the sfdr and calibration benches at tt and ss_cold with reltol of 3e-5, 1e-4 and 3e-4 and comparing each run with the 3e-5 one.

## Study

The runs were made with `signoff sim` on the schematic of the channel as it stood before the bottom-plate switch was widened (the sfdr runs at ss_cold therefore show the old second harmonic), nominal devices, one ngspice thread each, about ten runs at a time on the 8-core machine. `tools/convergence.py run` repeats them, and `tools/convergence.py table` wrote the table below from the run folders in build/study. The sfdr runs at ss_cold with 3e-5 and 3e-4 and at tt with 1e-4 were started by hand without a CPU record, so their CPU time is not given. The calibration runs hold no mismatch (`--samples 0`).

| Bench | Corner | reltol | CPU time (s) | Figure | Held samples against 3e-5, mean (uV) | rms (uV) |
|---|---|---|---:|---|---:|---:|
| sfdr | tt | 3e-5 | 1207 | SFDR 82.78 dB | 0.00 | 0.00 |
| sfdr | tt | 1e-4 | not measured | SFDR 81.78 dB | -4.65 | 15.67 |
| sfdr | tt | 3e-4 | 539 | SFDR 81.79 dB | -39.23 | 47.89 |
| sfdr | ss_cold | 3e-5 | not measured | SFDR 63.69 dB | 0.00 | 0.00 |
| sfdr | ss_cold | 1e-4 | 955 | SFDR 63.44 dB | -10.29 | 23.14 |
| sfdr | ss_cold | 3e-4 | not measured | SFDR 63.22 dB | -82.85 | 85.34 |
| calibration | tt | 3e-5 | 476 | offset 0.103 mV, raw -0.218 mV | 0.00 | 0.00 |
| calibration | tt | 1e-4 | 327 | offset 0.094 mV, raw -0.224 mV | -8.72 | 8.75 |
| calibration | tt | 3e-4 | 234 | offset 0.067 mV, raw -0.256 mV | -36.09 | 36.10 |
| calibration | ss_cold | 3e-5 | 622 | offset 0.250 mV, raw 0.611 mV | 0.00 | 0.00 |
| calibration | ss_cold | 1e-4 | 425 | offset 0.236 mV, raw 0.593 mV | -14.46 | 14.47 |
| calibration | ss_cold | 3e-4 | 300 | offset 0.160 mV, raw 0.533 mV | -89.93 | 89.93 |

For the calibration bench, the held-sample columns compare the two trimmed samples that make `offset_mv`.

## Choice

The benches run at reltol 3e-4. Against 3e-5 it moves the held samples by 36 uV to 90 uV, almost all of it a common shift. The shift goes into the DC bin, which no spectral figure reads, and it is 6 % of the 1.5 mV offset limit. The part that varies from sample to sample is 18 uV to 28 uV rms, which puts about -95 dBc into each bin of a 64-point record against a 0.3 V tone, so it does not limit the crosstalk or supply rejection figures. The SFDR lies within 1 dB of the 3e-5 run, on the low side. A calibration at 3e-4 takes 0.70 times the CPU time of one at 1e-4 and 0.48 times that of one at 3e-5. A tolerance of 1e-4 would keep every figure within 15 uV but would cost about 40 % more CPU time, which the whole sign-off run can't afford.
