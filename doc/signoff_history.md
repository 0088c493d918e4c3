# Sign-off time and the calibration transient

This document keeps the measurements behind the sign-off's run time: the wall time of past whole runs, the benches made cheaper and the figures before and after, and the calibration transient's time grid, solver and step caps, with the changes that were tried and not taken. The README gives only the time of the last run.

## Whole runs

The `.ci/run` of revision 7f5fa64 from a fresh clone with an empty HOME took 44.0 minutes of wall time on 8 cores (2,642 s), within the budget of 45 minutes and over the aim of 30. Building and testing took 1.7 minutes. The channel's configuration then ran on all 8 cores, its spec check in 36.1 minutes and its four planted faults in 6.3 minutes, while the crossed-corner and core configurations ran one after the other on one more process beside it and were done 13 minutes after the start. The table gives the wall time of each bench of that run, longest first, from `make times` on the run's folders (`doc/bench_times.py`). A run's wall time includes waiting for the memory it shares with the other runs, so a calibration that takes 7 minutes with 8 at once takes less alone.

| Configuration | Check | Bench | Runs | Longest run | Sum of runs |
|---|---|---|---|---|---|
| lakro | spec | cal | 30 | 7.6 min (slow_cold) | 208.7 min |
| lakro | spec | hd3 | 3 | 8.3 min (slow_cold) | 23.6 min |
| lakro | spec | plate | 3 | 3.6 min (slow_cold) | 10.3 min |
| crossed | spec | cal | 1 | 10.0 min (fs_hot_hv) | 10.0 min |
| lakro | spec | startup | 3 | 2.5 min (slow_cold) | 7.1 min |
| lakro | spec | drift | 1 | 6.4 min (tt) | 6.4 min |
| lakro | fault | swapped_plate_taps | 1 | 6.2 min (every corner) | 6.2 min |
| lakro | spec | flow | 1 | 5.0 min (tt) | 5.0 min |
| lakro | spec | stab | 3 | 1.5 min (slow_cold) | 3.8 min |
| crossed | spec | stab | 1 | 2.3 min (ss_rc_low) | 2.3 min |
| lakro | spec | model | 3 | 1.0 min (slow_cold) | 2.2 min |
| lakro | fault | leapfrog_segment | 1 | 1.5 min (every corner) | 1.5 min |
| lakro | spec | drivers | 3 | 0.5 min (fast_hot) | 1.3 min |
| intcore | spec | core | 3 | 0.5 min (tt) | 1.1 min |
| lakro | spec | latch_memory | 3 | 0.3 min (slow_cold) | 1.0 min |
| intcore | layout | drc | 2 | 0.4 min (main) | 0.5 min |
| lakro | fault | early_external_code | 1 | 0.5 min (every corner) | 0.5 min |
| lakro | fault | chopped_plate_sign | 1 | 0.5 min (every corner) | 0.5 min |
| lakro | spec | logic | 1 | 0.4 min (tt) | 0.4 min |
| intcore | fault | nulling_resistor_shorted | 1 | 0.4 min (every corner) | 0.4 min |
| intcore | fault | bank_code_line | 1 | 0.2 min (every corner) | 0.2 min |

The same benches ran four times from a fresh clone with an empty HOME, and every figure was the same in the three runs of this machine to every printed digit.

| Revision | Wall time | Spec check | Faults |
|---|---|---|---|
| 22c14b5 | 36.7 min (2,201 s) | 31.2 min | 4.2 min |
| 0033c07 | 45.1 min (2,706 s) | 37.7 min | 6.0 min |
| 7f5fa64, on the CI machine | 40.3 min (2,420 s) | | |
| 7f5fa64 | 44.0 min (2,642 s) | 36.1 min | 6.3 min |

With the GSM benches in place the run time moved with the machine's load more than with the revision. The `.ci/run` of 42fda15, with `make iip3` beside it for its first 12 minutes, took 64.7 minutes (3,885 s), and its bench runs add up to 476 minutes. The runs of 85cc0b3 and 3523cc9, which change only documents and gave the same figures, took 18.2 minutes (1,093 s, 125.7 summed minutes) and 22.3 minutes (1,336 s) with no other simulation of this project beside them.

Identical runs differ by up to a fifth in wall time, so the budget of 45 minutes has little margin. The channel's spec check is bound by the CPU, because its runs add up to about 270 minutes on 8 cores, and the calibrations are three quarters of that. The run of 84dd2aa, before the latch memory deck and the plate bench were made cheaper, took 58 minutes with the channel on 7 cores, and its faults stage took 11.7 minutes.

The crossed-corner configuration runs on one core, and signoff writes the command files of both its runs when its spec check starts, so the second run's time includes the first. In the run of 7f5fa64 the stab run came first and took 2.3 minutes, so the cal run itself took 7.7 minutes of the 10.0 that the table gives. Its whole spec check took 10.0 minutes.

signoff starts the benches in the order of the rows that read them, the locked rows first, so in the run of 7f5fa64 the first 29 calibrations filled the cores for the first 28 minutes of the spec check. The calibration of `vref_source` comes first among the project's own rows, so that it starts before the short benches, and it ended the spec check half a minute after drift, with three to five cores idle for the last 5 minutes. Each planted fault runs its rows on one core with the corners one after another, and the four faults run at once, so the faults stage lasts as long as the plate bench at three corners. The 30 calibrations took 77% of the summed run time of the channel's spec check (209 of 270 minutes). A step cap above 200 ps or ngspice's default truncation tolerance would take a sixth to over a third of the time points out of each, but each moves a figure beyond its spread (see Calibration transient below). Before this run, the longest single run, hd3 at slow_cold, was timed at 337 s of wall time beside one other simulation (`signoff sim signoff/lakro.toml hd3 --corner slow_cold --samples 0 -j 1`, revision 0e0d4f7, -87.3 dBc on the extracted cores and the schematic of the other blocks).

Since the run of 84dd2aa the latch memory deck and the plate bench have been made cheaper, with every case kept. The deck brackets each trip to 0.029 mV (12 halvings of +-60 mV) in place of 0.007 and 0.016 mV, and after a large previous input it first tries the bracket found after the small one, so it runs 32 transients in place of 68. The truncation error sets its step under a 200 ps cap in place of a fixed 20 ps step, which takes a transient at tt from 7,040 time points to about 870. Its figure is now the largest shift that the two brackets allow, so it reads 0.029 mV at tt, slow_cold and fast_hot. At each corner the new bracket after the small input holds the trip that the 0.007 mV bisection found (0.758, 1.198 and 0.494 mV above the threshold). With the comparator's output stage of 6b939da, one inverter a side, the deck reads 0.674 mV at tt (run directly in ngspice), so it still catches the memory that led to the three-stage output.

The plate bench holds each level for 20 ns in place of 30 ns and reads it from 13 to 19 ns, and its transient is solved by KLU. At slow_cold, the slowest corner, the largest plate step (input 6 at code 0) comes within 30 uV of its level 10.6 ns after its edge and within 10 uV after 13.6 ns, and the first level after reset within 1 uV after 5.7 ns (30 ns states, revision 0e0d4f7). The step error moves from 4.570 to 4.578% at tt, from 4.023 to 4.035% at slow_cold and from 5.350 to 5.354% at fast_hot, and no single case moves by more than 0.02 percentage points. The settle check reads at most 5.1 uV against its limit of 44 uV (slow_cold). With the planted fault `swapped_plate_taps` the bench reads 99.90 to 99.93% at tt, slow_cold and fast_hot and fails its row. Most of the bench's time goes into the first nanosecond after each of its 84 edges, where the truncation error holds the step near 10 ps. The shorter levels therefore take out 8% of the time points but only 3% of the Newton iterations (38,755 before and 37,460 after at slow_cold, from ngspice's rusage on the bench's deck), and most of the gain comes from KLU.

The other figures above and the times below come from `signoff sim signoff/lakro.toml BENCH --corner CORNER --samples 0 -j 1`, before at revision 0e0d4f7 and after at 03de563, with the comparator and ladder from the schematic in the deck and the integrator cores from their extraction in the plate bench. Each timed run had the 8 cores to itself unless the table names other simulations beside it. One and the same run of the plate bench took between 132 and 205 s over four repeats, so its times are given as ranges.

| Bench | Corner | Before | After |
|---|---|---|---|
| latch_memory | tt | 203 s (265 s beside other simulations) | 14 s |
| latch_memory | slow_cold | 256 s, beside other simulations | 15 s |
| latch_memory | fast_hot | 278 s, beside other simulations | 14 s |
| plate | slow_cold | 165 to 297 s over four runs, mean 239 s | 132 to 205 s over four runs, mean 168 s |

## Calibration transient

The cal bench calibrates the whole channel in one transient with the search logic in d_cosim, and the hd3 and drift benches run the same transient for their code. The logic takes its clock and reset as events from `clock.txt`, which the bench writes into the run folder, and an output bridge makes analog copies of both for the measures. Every logic edge is a breakpoint and the truncation error sets the step through each trial, so the 200 ps cap binds only where the circuit holds. The transient is solved by KLU, ends 2 ns after the power window closes (14 periods after done), and saves only the vectors that the measures read. Its log ends with ngspice's count of time points. The response deck that follows keeps ngspice's default solver, because KLU breaks `.noise`.

The measures read the replica where it holds. Each trial is read at its strobe, in the middle of the hold cycle. The plate step of a fractional trial is read against the whole-code trial of the same pass at the same code, as the replica's rise from 1 ns before the integrating edge to the strobe, so it needs neither a reading at the edge nor a fit of the replica's settling.

### Spread from the time grid

The spread of each figure is how far it moves with the time grid alone. It was measured on the transient of revision a6e1d8a, nominal at the three corners, with the step cap at 200 ps (`signoff sim signoff/lakro.toml cal -j 4`) and at 100 ps (the same revision with only the cap changed, `signoff sim signoff/lakro.toml cal --corner tt,slow_cold,fast_hot --samples 0 -j 3`), on the extracted cores and the schematic of the other blocks. The spread is the largest move over the three corners. Power is given to 1 nW, from the waves.

| Figure | tt, 200 ps | tt, 100 ps | slow_cold, 200 ps | slow_cold, 100 ps | fast_hot, 200 ps | fast_hot, 100 ps | Spread |
|---|---|---|---|---|---|---|---|
| Code (pass results) | 12 (47, 47) | 12 (47, 47) | 4 (14, 14) | 4 (14, 14) | 24 (95, 95) | 24 (95, 95) | 0 |
| Cycles to done | 61 | 61 | 61 | 61 | 61 | 61 | 0 |
| plate_shift_error_pct, read as then | 12.21 | 14.13 | 11.06 | 9.70 | 11.84 | 9.35 | 2.49 |
| plate_shift_error_pct, read as now | 10.98 | 18.30 | 9.30 | 13.68 | 18.69 | 14.19 | 7.32 |
| trip_code | 11.959 | 11.973 | 3.686 | 3.703 | 23.938 | 23.903 | 0.035 |
| rep_margin_mv | 129.28 | 128.98 | 168.54 | 168.59 | 78.48 | 78.58 | 0.30 |
| rep_low_v | 0.22556 | 0.22546 | 0.23935 | 0.23945 | 0.19854 | 0.19856 | 0.00010 |
| strobe_drift_mv | 0.003306 | 0.003312 | 0.001718 | 0.001721 | 0.015580 | 0.015507 | 0.000072 |
| plate_settle_mv | 0.25542 | 0.25523 | 0.24185 | 0.24179 | 0.20318 | 0.20329 | 0.00019 |
| power_mw | 6.766365 | 6.766362 | 4.029492 | 4.029483 | 10.767850 | 10.767860 | 0.0000096 |
| f3db_mhz and every other .ac figure | 1.98721 | 1.98721 | 1.99751 | 1.99751 | 1.97212 | 1.97212 | 0 |

The grid moved the integration itself. The logic then took its clock and reset through a bridge from 100 ps ramps, and a bridge reads an analog edge only at the next time point, so one trial's integration differed by up to 63 ps between the two grids and the replica at the strobe by up to 0.8 mV. No second reading of those waves takes that out. With clock and reset as events, the grid moves almost nothing. On the present transient (revisions cb85aae and ba89a19, nominal at the three corners, each cap set for the run), a 500 ps or a 1 ns cap moves each figure against the 200 ps cap by at most:

| Figure | 500 ps | 1 ns |
|---|---|---|
| Code, pass results | same | same |
| plate_shift_error_pct | 0.013 | 0.22 |
| trip_code | 0.00008 | 0.00016 |
| rep_margin_mv | 0.0005 | 0.0008 |
| plate_settle_mv | 0.00009 | 0.00062 |
| power_mw | 0.000014 | 0.000015 |
| Time points at slow_cold | 14,188 | 11,650 |

The 200 ps cap gives 22,602 time points at slow_cold.

### Events in place of the clock's bridge

Clock and reset as events change what the transient computes, so every run of the bench was compared before and after that change alone, with the step cap at 200 ps in both: the three corners and 8 mismatch samples at each, 27 runs. Before are the runs of a6e1d8a, their waves measured again with the present measures. After is revision dbf2901 with the KLU option taken out (`signoff sim signoff/lakro.toml cal -j 4`). The codes, the cycles to done and every .ac figure are the same in all 27 runs. Two pass results differ by a quarter step, both in pass 1 at fast_hot: sample 1 (105 before, 106 after) and sample 5 (104, 103). In each, one trial's residue lay within 0.4 mV of the latch's trip, inside the 0.8 mV by which the old grid moved the replica.

| Figure | Largest move | Spread | Runs beyond the spread |
|---|---|---|---|
| plate_shift_error_pct | -13.7 (fast_hot) | 7.32 | 4 of 27 |
| trip_code | -0.12 (fast_hot sample 8) | 0.035 | 2 of 27 |
| rep_margin_mv | -0.21 (fast_hot sample 7) | 0.30 | 0 of 27 |
| rep_low_v | -0.00022 (tt sample 7) | 0.00010 | 11 of 27 |
| strobe_drift_mv | -0.0025 (fast_hot sample 1) | 0.000072 | 2 of 27 |
| plate_settle_mv | -0.019 (fast_hot sample 5) | 0.00019 | 25 of 27 |
| power_mw | +0.000007 (slow_cold sample 2) | 0.0000096 | 0 of 27 |

After the change the plate step reads 3.9 to 5.5% in every run, against 4.1 to 18.7% before. The trip of fast_hot sample 8 moved by 0.12 because its whole-code trial at code 24 ended 0.23 mV below the threshold before and 4 uV above it after, so the trip is interpolated from another pair of trials. The plate settling moves by up to 19 uV where a decision changed the plate inputs that followed.

### Cheaper transient

The end at the power window and the shorter list of saved vectors came with the events and are part of the comparison above. KLU was checked over the same 27 runs against the same transient solved by Sparse: after is `signoff sim signoff/lakro.toml cal -j 3` at dbf2901, before is the run of the same revision without KLU above. The codes, pass results, cycles to done and .ac figures are the same in all 27 runs, and every other figure moves by at most a few millionths of its spread:

| Figure | Largest move with KLU | Spread |
|---|---|---|
| plate_shift_error_pct | 0.000023 | 7.32 |
| trip_code | 0.0000009 | 0.035 |
| rep_margin_mv | 0.0000014 | 0.30 |
| rep_low_v | 0.00000005 | 0.00010 |
| strobe_drift_mv | 0.00000015 | 0.000072 |
| plate_settle_mv | 0.0000028 | 0.00019 |
| power_mw | 0.0000000014 | 0.0000096 |

A step cap of 500 ps was not taken. It would cut the time points at slow_cold from 22,602 to 14,188, and it keeps every code and moves every other figure well inside its spread, except power, which moves by 14 nW against a spread of 9.6 nW. Over all 30 runs against the transient of a6e1d8a (`signoff sim signoff/lakro.toml cal -j 5` at ba89a19) it also shows the two pass results above and a third in tt with the resistors at 0.8 (80 before, 81 after).

Three smaller changes were tried on revision 0e0d4f7, each alone, at slow_cold and fast_hot without mismatch (`signoff sim signoff/lakro.toml cal --corner C --samples 0 -j 1`, extracted cores and the schematic of the other blocks), against the same runs of the `.ci/run` of 84dd2aa, whose calibration bench is the same. None was taken. Each kept the code and both pass results.

| Change | Accepted time points, slow_cold | Figure that fails | Its move | Spread |
|---|---|---|---|---|
| None (200 ps cap) | 22,863 |  |  |  |
| Step cap 300 ps | 18,274 | power_mw, fast_hot | 12.4 nW | 9.6 nW |
| Step cap 400 ps | 15,790 | power_mw, fast_hot | 14.4 nW | 9.6 nW |
| `set xtrtol=7`, which keeps ngspice's default truncation tolerance in place of the 1 that XSPICE devices impose | 18,855 | plate_settle_mv, slow_cold | 0.0014 mV | 0.00019 mV |

The power window opens while the supply current still decays after the replica OTA is switched off (at tt it falls from 3.7246 to 3.7238 mA across the window). With a 400 ps cap the current at fast_hot stays about 6 nA above that of the 200 ps cap through the whole window, so the move comes from the state that the search leaves behind, and no other reading of the same window takes it out.

### Time of one run

| Transient | Time points at slow_cold | Wall time at slow_cold |
|---|---|---|
| a6e1d8a: bridges, Sparse, 200 ps cap, to 3.18 us | 28,609 | 792 s, started beside ba89a19's run while other jobs held most of the cores |
| dbf2901 without KLU: events, Sparse, 200 ps cap, to 2.97 us | 22,602 | 494 s, with 8 runs at once |
| dbf2901: events, KLU, 200 ps cap, to 2.97 us | 22,605 | 396 s, the same 8 runs at once |

Under the same load KLU takes 20% less time than Sparse here. In a shorter test, the first 0.6 us of the slow_cold transient of a6e1d8a run one after the other, it took 82 s against Sparse's 123 s.
