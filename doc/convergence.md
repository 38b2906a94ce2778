# Simulation cost

A channel bench is one ngspice thread, and nearly all of its time goes into evaluating devices. The whole sign-off run must stay under about 3 hours of CPU (10,800 s), so that a 2-core machine lands it within 120 minutes. This page gives where a channel run's time goes, the budget of each bench, the solver tolerance of each bench and the settle lengths that the benches use, with the runs that made each figure.

## Where a channel run's time goes

`tools/cycle_cost.py` (`make cost`) powers the channel up as every bench does, restores a trim code, and runs it for 8 clocked cycles at reltol 3e-4. It subtracts a run that stops at the first clock edge, reads ngspice's own counts (`rusage all`) and counts the evaluated devices (MOS and poly resistors) of each block. The columns below come from `python3 tools/cycle_cost.py tt ss_cold --variant NAME`. The first column is the channel of commit 5d75727, run from a worktree of that commit with the same tool. The last is the channel as it now stands. The two middle ones ran at tt while the blocks were being redrawn, with `--swap` pointing clkgen and the comparator at their new schematics, before either was final.

| Figure | 5d75727, tt | 5d75727, ss_cold | bootswitch merged, tt | and new clkgen, tt | and new comparator, tt | now, tt | now, ss_cold |
|---|---:|---:|---:|---:|---:|---:|---:|
| CPU a cycle (s) | 6.23 | 6.78 | 6.57 | 2.23 | 1.83 | 1.66 | 1.73 |
| CPU of power-up and 5 us reset (s) | 10.0 | 26.4 | 10.6 | 6.6 | 6.0 | 5.7 | 19.7 |
| accepted time points a cycle | 324 | 322 | 325 | 178 | 177 | 177 | 181 |
| rejected time points a cycle | 133 | 130 | 132 | 56 | 55 | 56 | 58 |
| Newton iterations a time point | 4.12 | 4.19 | 4.10 | 3.95 | 3.95 | 3.95 | 4.05 |
| CPU an iteration (ms) | 3.31 | 3.57 | 3.51 | 2.42 | 2.00 | 1.81 | 1.79 |
| share of device loading | 0.91 | 0.84 | 0.90 | 0.91 | 0.90 | 0.90 | 0.88 |
| evaluated devices | 684 | 684 | 639 | 437 | 419 | 413 | 413 |

The baseline and the bootswitch column ran while other simulations shared the machine. A second baseline run at tt, with the machine busier, gave 7.52 s a cycle, so compare columns to within about 20 %.

In the channel of commit 5d75727, clkgen held 310 of the 684 devices (45 %), the five bootstrapped switches 115 (17 %) and the comparator 111 (16 %). The 51 standard cells of clkgen also switched in long chains at every clock edge: each delay cell is four stages, and eight of them sat on the non-overlap paths. Every stage's edge needs its own time points, which is why the channel took 457 time points a cycle. The hand-written clkgen (108 devices) makes each non-overlap gap with one slow edge of one long, narrow device, and so cut the time points a cycle by half and the CPU an iteration by a third. Merging the parallel fingers of the bootswitch extraction (23 devices into 14 in each of five instances) saved 45 devices, and the comparator with its logic in hand-written gates and its drawn extraction merged holds 87. The matrix is not the lever: factoring and solving take under a tenth of the time.

The power-up at ss_cold costs about 20 s, against 6 s at tt, because the bias starts slowly there and the solver takes short steps through it. It is paid once a run.

## Budget

The budget gives each group of benches its share of the 10,800 s, with room for the power-down benches still to come. The last column is the CI run of commit c3c3f4e (`.ci/run` on a clean clone with an empty HOME, alone on the 8-core machine). Its bench figures are the time of each bench's runs, first to last write of each run folder, which `make signoff` prints after the sign-off runs (tools/bench_cpu.py). Each run is one ngspice or tool thread. They sum to 7,175 s against the 6,745 s of CPU that the run printed, so some runs waited for a core. The column of commit 5d67726 sums to 5,771 s against 5,598 s.

| Bench | Runs | Budget (s) | CI run of commit 5d75727 (s) | CI run of commit 5d67726 (s) | CI run of commit c3c3f4e (s) |
|---|---:|---:|---:|---:|---:|
| calibration | 24 | 3,600 | 5,917 | 1,569 | 1,888 |
| sfdr and sfdr_fast_hot | 5 | 2,000 | 2,648 | 722 | 866 |
| crosstalk | 4 | 1,200 | 2,227 | 358 | 438 |
| psrr | 4 | 900 | 1,200 | 350 | 449 |
| agreement and model | 5 | 900 | 1,726 | 879 | 999 |
| noise | 4 | 200 | | | 74 |
| every other bench and fault, and the block configurations | | 1,700 | about 3,500 | 1,893 | 2,461 |
| room for the power-down benches | | 300 | | | |
| whole sign-off run (CPU that CI prints) | | 10,800 | 16,584 | 5,598 | 6,745 |

The whole run is at 62 % of the limit, and a 2-core machine would take about 56 minutes for its sign-off runs. A repeat on commit 4ab7ade, with the same code and the same figures, took 7,775 s (72 %). The noise bench is four `.noise` runs of about 19 s, with no transient. The CI run of commit 5a1ab41, with the noise bench and the redrawn amplifier but before the reset synchroniser, took 6,444 s with a two-thread layout job beside it. The line of the other benches and faults is over its share: the seven faults take 886 s (the two new reset faults 116 s, open_channel_latch 446 s), leakage 382 s (eight runs), function 256 s and the block configurations 222 s. The model bench (four runs of about 142 s) runs the seven block decks of the model at each corner, and the agreement bench (431 s) runs them again at tt before its transistor record.

## Solver tolerance

Every channel bench takes its relative tolerance from the `reltol` entry of `[vars]` in signoff/muxsampler.toml (3e-4), which `[spice]` passes to ngspice, unless its deck sets its own. The function, supply rejection, crosstalk and trim range decks set reltol 1e-3 (COARSE_BENCHES in tools/gen_benches.py), and the agreement bench takes its transistor record at 3e-5. The benches use gear integration, `xtrtol` of 7 and a 5 ns largest step, as doc/failures.md explains.

`tools/convergence.py run -j 5` ran the sfdr and calibration benches at tt and ss_cold with reltol of 3e-5, 3e-4 and 1e-3, and the supply rejection bench at ss_cold and the crosstalk bench at tt with 3e-4 and 1e-3, with `signoff sim` on the channel as it now stands (drawn blocks extracted, nominal devices, `--samples 0`, one ngspice thread each). Study copies of the decks drop their own tolerance, so `-D reltol` sets it. The crosstalk copy also takes a floor record with the aggressor at DC after its record, which states the simulator's floor. `tools/convergence.py table` wrote the tables below from the run folders in build/study. For the calibration bench, the held-sample columns compare the two trimmed samples that make `offset_mv`.

| Bench | Corner | reltol | CPU time (s) | Figure | Held samples against 3e-5, mean (uV) | rms (uV) |
|---|---|---|---:|---|---:|---:|
| sfdr | tt | 3e-5 | 289 | SFDR 95.12 dB | 0.00 | 0.00 |
| sfdr | tt | 3e-4 | 135 | SFDR 91.66 dB | 10.20 | 21.50 |
| sfdr | tt | 1e-3 | 94 | SFDR 77.69 dB | 115.52 | 152.19 |
| sfdr | ss_cold | 3e-5 | 320 | SFDR 80.89 dB | 0.00 | 0.00 |
| sfdr | ss_cold | 3e-4 | 160 | SFDR 79.49 dB | -19.15 | 28.68 |
| sfdr | ss_cold | 1e-3 | 114 | SFDR 75.14 dB | 94.18 | 120.41 |
| calibration | tt | 3e-5 | 122 | offset 0.069 mV, raw 3.889 mV | 0.00 | 0.00 |
| calibration | tt | 3e-4 | 64 | offset 0.079 mV, raw 3.907 mV | 10.13 | 10.27 |
| calibration | tt | 1e-3 | 43 | offset 0.197 mV, raw 4.092 mV | 128.52 | 131.09 |
| calibration | ss_cold | 3e-5 | 143 | offset -0.067 mV, raw 3.924 mV | 0.00 | 0.00 |
| calibration | ss_cold | 3e-4 | 78 | offset -0.097 mV, raw 3.901 mV | -29.92 | 29.92 |
| calibration | ss_cold | 1e-3 | 59 | offset -0.035 mV, raw 3.993 mV | 32.14 | 50.94 |

| Bench | Corner | reltol | CPU time (s) | Figures |
|---|---|---|---:|---|
| psrr | ss_cold | 3e-4 | 147 | psrr_db 50.01 |
| psrr | ss_cold | 1e-3 | 95 | psrr_db 53.37 |
| crosstalk | tt | 3e-4 | 229 | crosstalk_dbc -91.48, floor_dbc -134.22 |
| crosstalk | tt | 1e-3 | 161 | crosstalk_dbc -94.47, floor_dbc -108.23 |

The same study on the channel of commit 5d75727 gave held samples 93 uV rms from the 3e-5 run at tt with 3e-4 and 136 uV rms at ss_cold, and took 490 s to 555 s for an sfdr run at 3e-4. With the standard-cell clkgen gone the same tolerance now holds the samples to 22 uV and 29 uV rms.

## Settle lengths

`tools/convergence.py settle -j 4` runs a copy of the calibration deck that prints the held output of every hold from the first clock edge on, and a copy of the sfdr deck, lengthened, that compares each early held sample with the sample 64 cycles later, which sees the same phase of the tone. Both ran with `signoff sim` at tt and ss_cold on the channel as it now stands, and `tools/convergence.py settle-table` wrote the tables.

| Hold after the clock starts | tt, out - vref (uV) | ss_cold, out - vref (uV) |
|---:|---:|---:|
| 0 | 3992.4 | 3880.7 |
| 1 | 3909.2 | 3885.8 |
| 2 | 3907.9 | 3885.0 |
| 3 | 3907.7 | 3891.3 |
| 4 | 3906.8 | 3901.4 |
| 5 | 3906.8 | 3901.5 |
| 6 | 3906.7 | 3901.7 |
| 7 | -7132.6 | -8476.0 |
| 8 | -6453.8 | -7774.6 |

rst_n is released 20 ns into hold 1. The held output is steady to within 16 uV from hold 1 on. The comparator is enabled at the first falling edge after the release, which moves it by up to 16 uV over the next two holds at ss_cold. The settle of control now lasts four falling edges. Hold 4 is its last, where the calibration bench reads `raw_offset_mv`, and hold 7 is the first with a trial code of the search.

| Held sample after trim_load | tt, against 64 cycles later (uV) | ss_cold, against 64 cycles later (uV) |
|---:|---:|---:|
| 3 | -3.1 | -4.8 |
| 4 | -2.2 | -4.1 |
| 5 | -1.0 | 0.0 |
| 6 | -0.3 | 0.1 |
| 7 | -0.7 | 0.2 |
| 8 | 0.4 | 1.1 |
| 9 | -1.6 | 0.5 |
| 10 | 0.4 | 11.0 |

trim_load restores its code at the first falling edge after the release. From hold 5 on, every held sample equals the sample 64 cycles later within the solver's own scatter at reltol 3e-4 (the 11 uV at hold 10 is of that kind). The sfdr, supply rejection and crosstalk records therefore start at hold 6, three cycles after trim_load, where the sfdr record used to start at hold 11.

This study ran before control released rst_n through its two-flop synchroniser, which delays every step of control by two falling edges. The calibration bench therefore reads `raw_offset_mv` at hold 6, trim_load restores its code at the third falling edge after the release, and the records start at hold 8, still three cycles after trim_load. The study was not rerun with the synchroniser.

## Choice

The SFDR needs 3e-4. At 1e-3 the held samples move by 0.12 mV to 0.15 mV rms against 3e-5, and the SFDR falls by 17 dB at tt and 6 dB at ss_cold, so the figure would measure the solver. At 3e-4 it lies within 3.5 dB of the 3e-5 run at tt, where the spurs are near -92 dBc, and 1.4 dB at ss_cold.

The calibration, function and trim range benches judge held samples against limits of 1.5 mV, 3 mV and 15 mV. At 1e-3 the calibrated offset moved by 0.13 mV at tt against 3e-5. The function and trim range benches run at 1e-3, where that error is small against their limits. The calibration bench stays at 3e-4: one of its 24 runs stopped on a time step collapse at 1e-3 in the CI run of commit cb06e90 (doc/failures.md), and its offset figures carry about 0.03 mV of solver error at 3e-4.

The supply rejection and crosstalk benches read one bin of a 64-point record and run at 1e-3. At tt the crosstalk read -94.5 dBc at 1e-3 against -91.5 dBc at 3e-4, both about 30 dB inside the specification's -60 dBc, and the floor with the aggressor at DC was -108 dBc at 1e-3. The crosstalk bench of CI takes the record alone, and the floor stays a figure of this study.

The agreement row compares spurs near -92 dBc, where 3e-4 still moves the record by 3.5 dB, so its transistor record runs at 3e-5 (289 s of CPU at tt in this study).

The settle of control is four cycles, where it was eight, and the records start three cycles after trim_load, where the sfdr record started eight cycles after it. The settle study shows both steady.
