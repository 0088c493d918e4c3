# LAKRO

LAKRO is the channel-select filter of one baseband channel of a direct-conversion WCDMA receiver on SKY130. It is a fifth-order Butterworth low-pass with a 2.0 MHz corner that trims its own RC time constant at start-up. A passive real pole at the input is followed by a fourth-order opamp-RC leapfrog. A replica integrator, built from the same OTA, capacitor bank and resistor unit, integrates a reference for one period of the 26 MHz clock. A StrongARM latch compares its output with a fixed fraction of that reference, and a search in SystemVerilog sets the one 5-bit code that every capacitor bank holds.

```
              Rp           Rin1
 inp/inn --/\/\/--+----/\/\/----[INT1]--[INT2]--[INT3]--[INT4]----> outp/outn
                  |              ^  |     ^  |     ^  |     |
              [POLE BANK]        |  +-----+  +-----+  +-----+     leapfrog
                  |              +---------------------------+
                 vss
 vref --[LADDER]--+-- vcm (every CMFB reference, vcm pin)
                  +-- thh, thl --[CHOP]--[R_rep, STEERING]--[REPLICA INT]--+
                  +-- plate taps ------------[PLATE MUX]--------^          |
                  +-- thh, thl --[CHOP]--------------------------[SUMS]--[STRONGARM]-- dec
 clk, rst_n, use_ext, code_ext[4:0] --> [SEARCH LOGIC] -- code[4:0] --> [DRIVERS] --> every bank
                               -- rep_rst rep_int chop strobe cal_en plate[6:0] --> [DRIVERS] --> replica, comparator
 [BIAS: beta multiplier with start-up] --> every OTA
```

Every circuit is hand-written SPICE under `circuit/`, one block a file, sized from gm/ID tables by the scripts in `sizing/`. The integrator core (`lakro_intcore`: the OTA, its common-mode feedback and both capacitor banks with their switches) is drawn in `layout/lakro_intcore.py` and simulated in every channel bench from its extraction. The search logic is `rtl/lakro_cal.sv`, and the channel's Verilog-A model is in `model/`.

If you are placing LAKRO in a receiver, start with the datasheet, `doc/datasheet.md`.

## Results

Every figure below comes from the `.ci/run` of revision 22c14b5 from a fresh clone with an empty HOME, which ran `signoff run` on `signoff/lakro.toml` (SIGNOFF OPEN, with only the pending rows open), `signoff/intcore.toml` (SIGNOFF PASS) and `signoff/crossed.toml` (SIGNOFF PASS). The `.ci/run` of 7f5fa64 gave every one of them the same to every printed digit. The channel figures are simulated in ngspice with the kit's models, on the extracted layout of all five integrator cores (Magic's extraction with parallel fingers merged, every capacitance kept) and on the schematic of the other blocks (input pole bank, resistors, comparator, ladder, bias and drivers). The whole channel calibrates in each run, with the logic cosimulated through d_cosim and Verilator. The model rows come from the Verilog-A model with its parameters from block simulations of the extracted core at the same corner, and the flow rows from the search logic routed by OpenROAD.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| -3 dB corner after calibration | 1.987 MHz | 1.998 MHz | 1.972 MHz | 1.90 to 2.10 MHz |
| Corner over 8 mismatch samples | 1.983 to 1.991 MHz | 1.995 to 2.062 MHz | 1.969 to 1.975 MHz | 1.90 to 2.10 MHz |
| Corner with every resistor scaled by 0.8 and 1.2 | 1.991 and 2.012 MHz |  |  | 1.90 to 2.10 MHz |
| Corner with vref from 1 kohm | 1.987 MHz, code 12 |  |  | same code as at 100 ohm |
| Code found (both passes' results) | 12 (47, 47) | 4 (14, 14) | 24 (95, 95) |  |
| Trip minus ideal code | +0.22 step | -0.27 step | +0.63 step |  |
| Cycles from reset release to done | 61 | 61 | 61 | 64 max |
| Attenuation at 10 MHz | 71.3 dB | 71.6 dB | 71.3 dB | 55 dB min |
| HD3, 500 kHz, 1 Vppd out | -82.3 dBc | -87.3 dBc | -71.0 dBc | -50 dBc max |
| Input noise, 1 kHz to 2 MHz, .noise | 73.8 uVrms |  |  | 120 uVrms max |
| Power while filtering, 1.8 V, 27 C | 6.77 mW |  |  | 9.5 mW max |
| Least OTA phase margin, differential | 60.8 deg | 66.5 deg | 56.2 deg | 50 deg min |
| Least OTA phase margin, common mode | 60.3 deg | 62.1 deg | 59.8 deg | 50 deg min |
| Least OTA tail Vds - Vdsat | 578 mV | 287 mV | 838 mV | 50 mV min |
| Bias settling after a supply ramp | 0.31 us | 0.68 us | 0.11 us | 20 us max |
| Outputs latched after starting at VDD | 0 | 0 | 0 | 0 |
| Replica OTA settling after cal_en | 4.5 cycles | 4.5 cycles | 5.1 cycles | 16 cycles max |
| Replica drift, strobe to registering edge (worst of the samples too) | 0.004 mV | 0.004 mV | 0.036 mV | 0.1 mV max |
| Plate step error, fractional trials (worst of the samples too) | 5.2% | 4.5% | 5.6% | 20% max |
| Plate step error, held replica at codes 0, 12 and 31 | 4.6% | 4.0% | 5.4% | 8% max |
| Comparator trip after a large previous input, against a small one, as the widest shift that the bisection allows (schematic) | 0.029 mV | 0.029 mV | 0.029 mV | 0.5 mV max |
| Replica's lowest output at the strobes | 0.23 V | 0.24 V | 0.20 V |  |
| Replica output NMOS Vds - Vdsat at the fractional trials | 129 mV | 169 mV | 79 mV |  |
| Phase line edge (slowest) | 80 ps | 112 ps | 69 ps | 150 ps max |
| Driver rise against fall delay | 25 ps | 32 ps | 32 ps | 50 ps max |
| Phase line against its complement | 0.7 ps | 6.0 ps | 1.5 ps | 50 ps max |
| Code line edge (slowest) | 0.39 ns | 0.58 ns | 0.33 ns | 1 ns max |
| Plate select after the steering pair | 147 ps | 230 ps | 107 ps | 50 ps min |
| Drawn core alone in integrator 4's place, least loop margin (`signoff/intcore.toml`) | 59.2 deg | 63.9 deg | 51.6 deg | 50 deg min |
| Passband gain | +4.6 dB | +4.6 dB | +4.5 dB |  |
| Model corner against the transistors, largest difference | 1.02% | 0.97% | 0.98% | 3% max |
| Tuning range about code 12, smaller side (extracted bank) | 30.3% | 30.3% | 30.4% | 25% min |
| Out-of-band IIP3 on the model (stretch) | 56.4 dBV | 49.8 dBV | 58.8 dBV | 25 dBV min |
| Corner drift with the code from 27 C held at -40 and 85 C (stretch) | 2.94% (2.036 and 1.929 MHz) |  |  | 4% max |
| Extracted capacitance on integrator 1's virtual ground | 234.7 fF | 234.7 fF | 234.7 fF | above 1 fF (drawn core in use) |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Noise is the .noise estimate of the filtering state, because ngspice's devices are silent in transient. The power figure includes the 60 uW drawn from vref. At fast_hot the channel draws 10.8 mW, because the bias current follows 1/R. The logic bench has no analog corner and runs once: 207 RC cases with no failed check, 2 of 808 offset cases more than half a step off (row `logic_offset`, on the pending list with its analysis), and a worst |code - needed| of 0.62 step with the latch's 3 sigma offsets of either sign (row `logic_worst_step`, 0.81 max). The bench takes that offset as 13.3 mV, the input pair's alone, while the comparator deck now gives 21.7 mV over 16 mismatch samples (revision 6ca8b4b, pending item `offset_premise`).

In this run the calibrated corner spans 1.969 to 2.062 MHz over the corners and mismatch samples (-1.6% to +3.1%), inside the specification's 5%. The replica and the filter still drift apart by about 0.9 code step from slow_cold to fast_hot (the trip minus the ideal code is -0.27 step at slow_cold and +0.63 at fast_hot). A code step is 3.1% of the corner at slow_cold, so a part whose needed code lies near a half step there lands close to 3% off. Three slow_cold samples (1, 4 and 8) sit at such a boundary and took code 3 (2.062, 2.057 and 2.062 MHz), so the project's 3% aim is missed by up to 0.1%. The same three samples took code 3 in the runs of a6e1d8a and dbf2901 too, so with the extraction in one order and the logic's edges as events the codes no longer change between runs. The mismatch samples of this run are not the same draws as those of the earlier runs, because the comparator gained eight devices and every device after them in the netlist draws another value. The crossed corners land between 1.981 and 2.021 MHz (`doc/crossed_corners.md`, revision a873ed8), and fs_hot_hv at 2.009 MHz in this run.

![Calibrated response at the three corners](doc/response.png)

The plot is drawn by `doc/plot_response.py` from the cal runs of the CI run of 7262835, whose corners and codes are those of the run of 84dd2aa. The datasheet gives that run's figures as min, typical and max, with the corner against code from the model and the HD3 spectrum.

Items that are not met are listed in `signoff/pending`, which CI prints. Of the specification's rows only `logic_offset` is open. It carries the records of its three attempts as `out_of_reach`, because design review F2 shows that no search of this kind meets a half-step bound with any nonzero comparator offset, and it stays printed as unmet with its best figure (2 of 808 cases, 0.508 step). `signoff` labels every channel figure "schematic", although the integrator cores come from their extraction, and the model's figures too. The row `drawn_core` stands in for the label: it holds the extracted capacitance on integrator 1's virtual ground (234.7 fF), which the schematic does not have.

## Model

`model/lakro_ota.va` is the OTA as a macromodel for OpenVAF (`make model`): DC gain, a dominant pole from the unity frequency, a tanh output limit at the measured swing and the input pair's third-order coefficient, with `ddt` as its only memory. `model/lakro_channel.spice` is the channel as the netlist of the filter synthesis, whose resistor ratios are written in it and never read from the leapfrog's netlist. The `model` bench simulates the blocks at its corner (the extracted core's open-loop transfer and .ac, its first stage alone with its outputs held, its bank at every code, the pole bank and the resistor unit), writes the parameters, and runs the model's 32-code sweep and two-tone test and the transistor channel at codes 0, 12, 31 and the code nearest 2.0 MHz. A planted fault that leaves out a 16-unit segment of one leapfrog resistor moves the transistor corner and not the model's, and fails `model_agreement`.

`make iip3` checks the model's IIP3 against a transistor two-tone at tt with the same tones (10 and 20.2 MHz, 0.5 V peak each), amplitude and code, and is not part of CI. At revision a0c5c9c (the circuits, model and benches of 7262835) it gave 56.4 dBV on the model and 53.5 dBV on the transistors (extracted cores), 2.9 dB apart, in 9.6 minutes of wall time from a fresh clone. The input pair's third-order coefficient is -10.0 V^-2 at tt.

## Search logic

The search logic registers its release from reset through two flops, so done rises on the 61st rising edge after the release. During a search the banks follow the search whatever use_ext says. Once done is high, use_ext high puts code_ext on every bank, and use_ext low puts back the code found, one clock edge after either changes. A later reset starts a new calibration. The logic bench runs these sequences (use_ext held high from reset, toggled after done, a reset in mid-search and a second calibration), and two planted faults in the logic fail it.

![Routed search logic](doc/logic_routed.png)

`flow/run.sh` runs the kit's stock OpenROAD flow on sky130_fd_sc_hd with a 38.46 ns clock, the slow and fast corners and a 5% derate, into `build/flow`. In the CI run the routed logic has 0 violations, 3.65 ns of setup slack and 0.094 ns of hold slack. The picture is drawn by `doc/plot_gds.py` (`make logic-plot`).

## Getting started

You need the machine's `signoff` command, ngspice, OpenVAF, Magic, KLayout, Verilator, Icarus Verilog, the SKY130 kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`. `signoff` is the project's sign-off tool, and only its last line `SIGNOFF PASS` means signed off. While items stay on the pending list the verdict of `signoff/lakro.toml` is `SIGNOFF OPEN`.

Run the whole-channel calibration at the typical corner (this also sets up the Python packages, builds the logic and draws and extracts the core):

```
make cal
```

It prints the code, both passes' results, the cycles to done and the corner for tt, for tt with the resistors scaled by 0.8 and 1.2 (body and head together, with the scale measured on one unit as `rscale_measured`), and for tt with vref from 1 kohm.

Run the tests:

```
make test
```

`make signoff` runs every check of every configuration at every corner, and `.ci/run` does all of it from a fresh clone. After a whole `signoff run`, `make plots` draws the datasheet's plots from its run folders and `.venv/bin/python doc/characteristics.py` writes the datasheet's table from them and from `make iip3`. The last `.ci/run` (7f5fa64) took 44.0 minutes of wall time on 8 cores, and the same benches took 36.7 to 45.1 minutes in three other runs, see Sign-off time below; the four runs before those benches took 58 to 73 minutes. `make times` tabulates the wall time of every bench from the last whole sign-off. `make crossed` runs each block's shortest bench at the eight crossed corners (14 minutes on 8 cores at revision 015fe1e) and is not part of CI.

## Sign-off time

The last whole `.ci/run`, of revision 7f5fa64 from a fresh clone with an empty HOME, took 44.0 minutes of wall time on 8 cores (2,642 s), within the budget of 45 minutes and over the aim of 30. Building and testing took 1.7 minutes. The channel's configuration then ran on all 8 cores, its spec check in 36.1 minutes and its four planted faults in 6.3 minutes, while the crossed-corner and core configurations ran one after the other on one more process beside it and were done 13 minutes after the start. The table gives the wall time of each bench of that run, longest first, from `make times` on the run's folders (`doc/bench_times.py`). A run's wall time includes waiting for the memory it shares with the other runs, so a calibration that takes 7 minutes with 8 at once takes less alone.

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

Identical runs differ by up to a fifth in wall time, so the budget of 45 minutes has little margin. The channel's spec check is bound by the CPU, because its runs add up to about 270 minutes on 8 cores, and the calibrations are three quarters of that. The run of 84dd2aa, before the latch memory deck and the plate bench were made cheaper, took 58 minutes with the channel on 7 cores, and its faults stage took 11.7 minutes.

The crossed-corner configuration runs on one core, and signoff writes the command files of both its runs when its spec check starts, so the second run's time includes the first. In the run of 7f5fa64 the stab run came first and took 2.3 minutes, so the cal run itself took 7.7 minutes of the 10.0 that the table gives. Its whole spec check took 10.0 minutes.

signoff starts the benches in the order of the rows that read them, the locked rows first, so in the run of 7f5fa64 the first 29 calibrations filled the cores for the first 28 minutes of the spec check. The calibration of `vref_source` comes first among the project's own rows, so that it starts before the short benches, and it ended the spec check half a minute after drift, with three to five cores idle for the last 5 minutes. Each planted fault runs its rows on one core with the corners one after another, and the four faults run at once, so the faults stage lasts as long as the plate bench at three corners. The 30 calibrations took 77% of the summed run time of the channel's spec check (209 of 270 minutes). A step cap above 200 ps or ngspice's default truncation tolerance would take a sixth to over a third of the time points out of each, but each moves a figure beyond its spread (see Calibration transient). Before this run, the longest single run, hd3 at slow_cold, was timed at 337 s of wall time beside one other simulation (`signoff sim signoff/lakro.toml hd3 --corner slow_cold --samples 0 -j 1`, revision 0e0d4f7, -87.3 dBc on the extracted cores and the schematic of the other blocks).

Since the run of 84dd2aa the latch memory deck and the plate bench have been made cheaper, with every case kept. The deck brackets each trip to 0.029 mV (12 halvings of +-60 mV) in place of 0.007 and 0.016 mV, and after a large previous input it first tries the bracket found after the small one, so it runs 32 transients in place of 68. The truncation error sets its step under a 200 ps cap in place of a fixed 20 ps step, which takes a transient at tt from 7,040 time points to about 870. Its figure is now the largest shift that the two brackets allow, so it reads 0.029 mV at tt, slow_cold and fast_hot. At each corner the new bracket after the small input holds the trip that the 0.007 mV bisection found (0.758, 1.198 and 0.494 mV above the threshold). With the comparator's output stage of 6b939da, one inverter a side, the deck reads 0.674 mV at tt (run directly in ngspice), so it still catches the memory that led to the three-stage output.

The plate bench holds each level for 20 ns in place of 30 ns and reads it from 13 to 19 ns, and its transient is solved by KLU. At slow_cold, the slowest corner, the largest plate step (input 6 at code 0) comes within 30 uV of its level 10.6 ns after its edge and within 10 uV after 13.6 ns, and the first level after reset within 1 uV after 5.7 ns (30 ns states, revision 0e0d4f7). The step error moves from 4.570 to 4.578% at tt, from 4.023 to 4.035% at slow_cold and from 5.350 to 5.354% at fast_hot, and no single case moves by more than 0.02 percentage points. The settle check reads at most 5.1 uV against its limit of 44 uV (slow_cold). With the planted fault `swapped_plate_taps` the bench reads 99.90 to 99.93% at tt, slow_cold and fast_hot and fails its row. Most of the bench's time goes into the first nanosecond after each of its 84 edges, where the truncation error holds the step near 10 ps. The shorter levels therefore take out 8% of the time points but only 3% of the Newton iterations (38,755 before and 37,460 after at slow_cold, from ngspice's rusage on the bench's deck), and most of the gain comes from KLU.

The other figures above and the times below come from `signoff sim signoff/lakro.toml BENCH --corner CORNER --samples 0 -j 1`, before at revision 0e0d4f7 and after at 03de563, with the comparator and ladder from the schematic in the deck and the integrator cores from their extraction in the plate bench. Each timed run had the 8 cores to itself unless the table names other simulations beside it. One and the same run of the plate bench took between 132 and 205 s over four repeats, so its times are given as ranges.

| Bench | Corner | Before | After |
|---|---|---|---|
| latch_memory | tt | 203 s (265 s beside other simulations) | 14 s |
| latch_memory | slow_cold | 256 s, beside other simulations | 15 s |
| latch_memory | fast_hot | 278 s, beside other simulations | 14 s |
| plate | slow_cold | 165 to 297 s over four runs, mean 239 s | 132 to 205 s over four runs, mean 168 s |

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, common mode at vcm within 50 mV, from 100 ohm per side |
| outp, outn | out | differential output at vcm, into 1 pF per side and 50 kohm differential |
| vref | in | 1.2 V from 100 ohm, present whenever the filter runs |
| vcm | out | 5/12 of vref (0.50 V), high impedance, for the driving stage |
| clk | in | 26 MHz reference clock (to the search logic) |
| rst_n | in | active low, its release starts a calibration |
| use_ext | in | after done, high puts code_ext on every bank, low the code found |
| code_ext[4:0] | in | external code, used only after done |
| done | out | high once the code is found and latched |
| code[4:0] | out | the code on the banks |

`lakro_top` carries the analog ports, and `lakro_cal` clk, rst_n, use_ext, code_ext, done and code. The logic lines join them: `l_rst`, `l_int`, `l_chop`, `l_strobe`, `l_calen`, `l_c0` to `l_c4` and `l_plate0` to `l_plate6` in, and `dec` out.

## Calibration

Release rst_n once the bias has settled (0.68 us after the supply ramp at slow_cold, extracted cores, CI run of 7262835). Two edges later cal_en rises, and the logic waits 16 cycles for the replica OTA, which settles in 4.5 to 5.1 cycles. Each pass has 7 trials of 3 cycles. In each trial the trial code goes to every bank with the replica reset, the replica integrates vref through R_rep for exactly one clock period, and the comparator is strobed on the falling edge in the middle of the hold cycle. A trial is kept while the replica ends above the threshold, which means that the capacitance is still too small.

The first 5 trials find the integer code n, MSB first. The last two are fractional trials of code n + 1: one extra bank unit on each side of the replica has its top plate on the virtual ground, and its plate B steps from VCM to a ladder tap once R_rep is steered away at the end of the integration. The injected charge moves the replica's output by half a step, then by a quarter or three quarters of a step, of whatever code is tried, because the unit is one of the 28 + n + 1 units that the charge spreads over. Each pass so gives a 7-bit result 4n + f. The second pass swaps the replica input, the thresholds and the sides of the plate step, so offsets enter the two passes with opposite signs. The code is min((S + 4) >> 3, 31), with S the sum of both results, and done rises on the 61st rising edge after the release. After done cal_en falls, the replica OTA is switched off, and the banks hold the code until the next reset.

During reset the code is 12, the nominal, so an uncalibrated channel sits near its typical corner. The external code reaches the banks only after done, because an external code on the replica's bank during the search would make every trial keep its bit.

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

## Drawn integrator core

![Layout of the integrator core](doc/intcore_layout.png)

`make gds` draws the core in `build/gds/lakro_intcore.gds` (309.72 x 106.56 um), and `make extract` extracts it with Magic and merges parallel fingers into one device each, keeping every capacitance (429 devices become 52). The input pair is a common centroid in ABBA columns and the mirrors are interdigitated. The two banks are mirrored about the OTA's axis, each group of switched units lies about its bank's centre, a ring of dummy units surrounds each bank, and the switches and the OTA's rows sit in guard rings. The output stage's drains come out as `drvp` and `drvn`, apart from the bank plates and the common-mode sense on `voutp` and `voutn`, so the stability bench breaks the loops between them. `signoff run signoff/intcore.toml` runs DRC in Magic and KLayout (antenna and density rules are not run), LVS in netgen, and the bench `core`, which puts the extracted core alone in an integrator with integrator 4's load at codes 0, 12 and 31. The least phase margin of its loops is 51.6 deg at fast_hot, on the extracted core in the CI run of 7262835. The plot is drawn by `doc/plot_gds.py` (`make layout-plot`).

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block |
| `layout/` | the core's layout script and its merged extraction |
| `sizing/` | gm/ID tables (`make gmid`), the leapfrog synthesis and predistortion, the bank's code table, and each block's sizing |
| `rtl/` | search logic, its cosimulation wrapper and testbenches |
| `model/` | the Verilog-A OTA and the channel model |
| `flow/` | the OpenROAD flow script of the search logic, its configuration and constraints |
| `benches/` | ngspice decks and the commands that build them, the measurement code, and the crossed-corner configuration |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement code with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, crossed corners, plots and the scripts that draw them |
