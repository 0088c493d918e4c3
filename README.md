# LAKRO

LAKRO is the channel-select filter of one baseband channel of a direct-conversion WCDMA receiver on SKY130. It is a fifth-order Butterworth low-pass with a 2.0 MHz corner that trims its own RC time constant each time its reset is released, so the corner lands within 5% of 2.0 MHz at any process, supply from 1.62 to 1.98 V and temperature from -40 to 85 C at which it is calibrated, without a factory table.

A passive real pole at the input is followed by a fourth-order opamp-RC leapfrog. A replica integrator, built from the same OTA, capacitor bank and resistor unit, integrates a fraction of vref for one period of the 26 MHz clock. A StrongARM latch compares its output with a threshold from the same ladder, and a search in SystemVerilog sets the one 5-bit code that every capacitor bank then holds.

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
 gsm --> [DRIVERS] --> OTA nulling segments, bias fingers
 clk, rst_n, use_ext, code_ext[4:0] --> [SEARCH LOGIC] -- code[4:0] --> [DRIVERS] --> every bank
                               -- rep_rst rep_int chop strobe cal_en plate[6:0] --> [DRIVERS] --> replica, comparator
 [BIAS: beta multiplier with start-up] --> every OTA
```

Every circuit is hand-written SPICE under `circuit/`, one block a file, sized from gm/ID tables by the scripts in `sizing/`. The integrator core (`lakro_intcore`: the OTA, its common-mode feedback and both capacitor banks with their switches) is drawn in `layout/lakro_intcore.py` and simulated in every channel bench from its extraction. The search logic is `rtl/lakro_cal.sv`, and the channel's Verilog-A model is in `model/`. If you are placing LAKRO in a receiver, read the datasheet, `doc/datasheet.md`, next.

## Getting started

You need ngspice, OpenVAF, Magic, netgen, KLayout, Verilator, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and the machine's `signoff` command. `signoff` is the sign-off tool that the project needs, and only its last line `SIGNOFF PASS` means signed off. While items stay on the pending list the verdict of `signoff/lakro.toml` is `SIGNOFF OPEN`.

Calibrate the whole channel at the typical corner (this also sets up the Python packages, builds the logic, and draws and extracts the core):

```
make cal
```

It prints the code, both passes' results, the cycles to done and the corner, at tt and at tt with the resistors scaled by 0.8 and 1.2 (body and head together, with the scale measured on one unit as `rscale_measured`) and with vref from 1 kohm. Run the tests of the measurement code with `make test`. `make signoff` runs every check of every configuration at every corner, and `.ci/run` does all of it from a fresh clone. To run one bench at one corner while you work, use `signoff sim signoff/lakro.toml BENCH --corner tt --samples 0`.

Three targets are not part of CI, and their last results are recorded in the documents: `make iip3` (the model's IIP3 against a transistor two-tone at tt, about 10 minutes), `make crossed` (each block's shortest bench at the eight crossed corners, `doc/crossed_corners.md`) and, after a whole sign-off, `make plots` with `doc/characteristics.py` and `doc/results.py`, which write the datasheet's plots and table and the results table below from the run folders.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, common mode at vcm within 50 mV, from 100 ohm per side |
| outp, outn | out | differential output at vcm, into 1 pF per side and 50 kohm differential |
| vref | in | 1.2 V from 100 ohm, present whenever the filter runs |
| vcm | out | 5/12 of vref (0.50 V), high impedance, for the driving stage |
| gsm | in | static mode pin, hold low (the GSM bandwidth is not complete) |
| clk | in | 26 MHz reference clock (to the search logic) |
| rst_n | in | active low, its release starts a calibration |
| use_ext | in | after done, high puts code_ext on every bank, low the code found |
| code_ext[4:0] | in | external code, used only after done |
| done | out | high once the code is found and latched |
| code[4:0] | out | the code on the banks |

`lakro_top` carries the analog ports and gsm, and `lakro_cal` clk, rst_n, use_ext, code_ext, done and code. The logic lines join them: `l_rst`, `l_int`, `l_chop`, `l_strobe`, `l_calen`, `l_c0` to `l_c4` and `l_plate0` to `l_plate6` in, and `dec` out.

## Calibration

Release rst_n once the bias has settled (0.66 us after the supply ramp at slow_cold, extracted cores, `.ci/run` of revision 42fda15), and keep the clock running. The logic waits 16 cycles for the replica OTA and then runs two passes of 7 trials. In each trial the trial code goes to every bank, the replica integrates vref through R_rep for exactly one clock period, and the latch decides on the falling edge in the middle of the hold cycle. Five trials find the whole code and two fractional trials, which inject a half and then a quarter or three quarters of a step of charge, give each pass a 7-bit result. The second pass swaps the replica input, the thresholds and the plate step, so offsets enter the two passes with opposite signs, and the code is min((S + 4) >> 3, 31) of the sum S of both results. done rises on the 61st rising edge after the release (2.35 us), cal_en falls, the replica stops, and every bank holds the code until the next reset. The code is not updated while the filter runs, so the corner then follows res_high_po's temperature coefficient, and a code found near one end of the temperature range and held to the other leaves the 5% window at some corners. Release rst_n again after a large change of temperature. While rst_n is low, done is low and the banks hold code 12, the nominal, so an uncalibrated channel sits near its typical corner.

## Modes

The static pin gsm is the mode pin of a GSM bandwidth (a 100 kHz corner from the same code), which is built only in part: gsm high puts the four filter OTAs at a quarter of their current and switches a second nulling segment into each, but the channel has no GSM resistor segments or added banks yet, so its corner stays near 2 MHz. Hold gsm low. The GSM benches and their open items are listed under Open items.

Once done is high, use_ext high puts code_ext on every bank one clock edge later, and use_ext low puts back the code found. During a search the banks follow the search whatever use_ext says, because an external code on the replica's bank would make every trial keep its bit. The datasheet gives the timing.

## Results

Every figure comes from the `.ci/run` of revision 42fda15 from a fresh clone with an empty HOME: `signoff run` on `signoff/lakro.toml` (only the pending rows open), `signoff/intcore.toml` and `signoff/crossed.toml`. The channel is simulated in ngspice with the kit's models, with all five integrator cores from their extracted layout (Magic, every capacitance kept, parallel fingers merged) and the other blocks from their schematic with estimated wire loads, and with the logic cosimulated through d_cosim and Verilator. The model rows come from the Verilog-A model with its parameters from block simulations of the extracted core at the same corner, and the logic rows from the search logic routed by OpenROAD. The last column says whether a limit is the specification's or the project's own. The WCDMA figures are taken with gsm low.

<!-- results: written by doc/results.py from the values of the last signoff run, do not edit by hand -->
| Figure | tt | slow_cold | fast_hot | Limit | Limit from |
|---|---|---|---|---|---|
| -3 dB corner after calibration (MHz) | 1.987 | 1.997 | 1.972 | 1.90 to 2.10 | specification |
| Corner over 8 mismatch samples (MHz) | 1.985 to 1.991 | 1.994 to 2.003 | 1.932 to 1.976 | 1.90 to 2.10 | specification |
| Corner with every resistor scaled by 0.8 and 1.2 (MHz) | 1.983 and 2.020 |  |  | 1.90 to 2.10 | specification |
| Code found with vref from 1 kohm | 12 |  |  | 12, the code from 100 ohm | project |
| Cycles from reset release to done | 61 | 61 | 61 | 64 max | specification |
| Attenuation at 10 MHz (dB) | 71.4 | 71.7 | 71.3 | 55 min | specification |
| HD3, 500 kHz, 1 Vppd out (dBc) | -82.3 | -87.3 | -71.0 | -50 max | specification |
| Input noise, 1 kHz to 2 MHz, .noise (uVrms) | 73.8 |  |  | 120 max | specification |
| Power while filtering, 1.8 V, 27 C (mW) | 6.76 |  |  | 9.5 max | specification |
| Least OTA phase margin, differential (deg) | 64.6 | 72.6 | 58.8 | 50 min | specification |
| Least OTA phase margin, common mode (deg) | 63.0 | 65.9 | 62.0 | 50 min | specification |
| Drawn core alone, least loop margin (deg) | 60.0 | 61.2 | 56.9 | 50 min | specification |
| Bias settling after a supply ramp (us) | 0.30 | 0.66 | 0.12 | 20 max | specification |
| Model corner against the transistors (%) | 1.01 | 0.95 | 0.98 | 3 max | specification |
| Tuning range about code 12, smaller side (%) | 30.3 | 30.3 | 30.4 | 25 min | specification |
| Out-of-band IIP3 on the model (stretch) (dBV) | 56.3 | 49.7 | 58.8 | 25 min | specification |
| Corner drift, code from 27 C held (stretch) (%) | 2.94 |  |  | 4 max | specification |
| Logic bench, failed checks | 0 |  |  | 0 | specification |
| Routed logic, setup slack (ns) | 3.65 |  |  | 0 min | specification |
| Routed logic, hold slack (ns) | 0.094 |  |  | 0 min | specification |
| Least OTA tail Vds - Vdsat (mV) | 579 | 287 | 838 | 50 min | project |
| Outputs latched after starting at VDD | 0 | 0 | 0 | 0 | project |
| Replica OTA settling after cal_en (cycles) | 4.5 | 4.3 | 4.8 | 16 max | project |
| Replica drift, strobe to registering edge (mV) | 0.003 | 0.002 | 0.016 | 0.1 max | project |
| Plate step error, fractional trials (%) | 4.7 | 3.9 | 5.0 | 20 max | project |
| Plate step error, held replica (%) | 4.6 | 4.0 | 5.4 | 8 max | project |
| Comparator trip after a large input (mV) | 0.029 | 0.029 | 0.029 | 0.5 max | project |
| Phase line edge, slowest (ps) | 80 | 112 | 69 | 150 max | project |
| Driver rise against fall delay (ps) | 24 | 31 | 32 | 50 max | project |
| Code line edge, slowest (ns) | 0.39 | 0.58 | 0.33 | 1 max | project |
| Logic, worst step with the input pair's 3 sigma offset, 13.3 mV (steps) | 0.62 |  |  | 0.81 max | project |
| Extracted capacitance on integrator 1's virtual ground (fF) | 234.4 | 234.4 | 234.4 | 1 min | project |
| Replica output Vds - Vdsat at the decisions, every sample (mV) | 115.9 to 138.5 | 153.4 to 177.1 | 45.9 to 85.7 | 30 min | project |
<!-- end of results -->

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Noise is the .noise estimate of the filtering state, because ngspice's devices are silent in transient. The power includes the 60 uW drawn from vref, and at fast_hot the channel draws 10.8 mW, because the bias follows 1/R. Over the corners and mismatch samples the calibrated corner spans 1.932 to 2.003 MHz (-3.4% to +0.2%). The replica and the filter drift apart by about 0.9 code step from slow_cold to fast_hot (the trip sits -0.26 step from the ideal code at slow_cold and +0.63 step at fast_hot), so a part whose needed code lies near a half step can land close to 3% off. `make iip3` on the same revision gives 56.3 dBV on the model and 53.4 dBV on the transistors at tt, 2.9 dB apart.

![Calibrated response at the three corners](doc/response.png)

## Model, logic and layout

`model/lakro_ota.va` is the OTA as a macromodel for OpenVAF with `ddt` as its only memory, and `model/lakro_channel.spice` is the channel as the netlist of the filter synthesis. The `model` bench takes every parameter from block simulations at its corner, runs the 32-code sweep and the out-of-band two-tone test (10 and 20.2 MHz), and compares the model's corner with the transistor channel at codes 0, 12, 31 and the code nearest 2.0 MHz.

The search logic (`rtl/lakro_cal.sv`) has a self-checking bench, a reset test in Icarus, and `flow/run.sh`, which runs the kit's stock OpenROAD flow on sky130_fd_sc_hd with a 38.46 ns clock at the slow and fast corners with a 5% derate (`doc/logic_routed.png`).

![Layout of the integrator core](doc/intcore_layout.png)

The integrator core is 309.72 x 107.76 um (`make gds`, `make extract`). Its input pair is a common centroid, its two banks are mirrored about the OTA's axis inside a ring of dummy units, and the output stage's drains come out as `drvp` and `drvn` so the stability bench can break each loop. `signoff run signoff/intcore.toml` runs DRC in Magic and KLayout (without the antenna and density rules), LVS in netgen, and the core alone in integrator 4's place at codes 0, 12 and 31.

## Sign-off time

The last `.ci/run`, of revision 85cc0b3 from a fresh clone with an empty HOME, took 18.2 minutes of wall time on 8 cores (1,093 s, with no other simulation running beside it), within the budget of 60 minutes and over the aim of 30. The channel's spec check took 14.6 minutes and its four faults 2.8 minutes, while the crossed-corner and core configurations ran beside it on one more process. It gave every figure of the results table above as the run of 42fda15 did. Every bench run of that sign-off adds up to 125.7 minutes (`make times`), 82.9 of them the 30 calibrations, so a machine with 2 cores would need about an hour. The stability bench, with both modes' loops, took 1.9 minutes at slow_cold and 5.5 minutes at the crossed corner ss_rc_low. The history of the sign-off time, with the changes made to the calibration transient and the ones tried and not taken, is in `doc/signoff_history.md`.

## Open items

Items that are not met are listed in `signoff/pending`, which CI prints. Of the specification's rows only `logic_offset` is open. It carries the records of its three attempts as `out_of_reach`, because no search of this kind meets a half-step bound with any nonzero comparator offset (design review, finding F2), and it stays printed as unmet with its best figure (2 of 808 cases, 0.508 step, logic bench in the `.ci/run` of revision 42fda15). `signoff` labels every channel figure "schematic", although the integrator cores come from their extraction. The row `drawn_core` stands in for the label: it holds the extracted capacitance on integrator 1's virtual ground, which the schematic does not have. The latch's offset (21.7 mV at 3 sigma against its 5 mV target, comparator schematic, revision 6ca8b4b) and the OTA's noise (6.39 nV/rtHz white, 161 kHz 1/f corner, against 5 nV/rtHz and 30 kHz, drawn core's extraction, revision 9296d5b, before the core was redrawn for the mode) miss their design targets, and the channel still meets its rows. The GSM bandwidth is open: its OTA bias, nulling segments, mode driver and benches are in place, while its resistor segments and added banks are not in the channel yet, so its rows are listed and not written. The replica and the filter drift apart by about 0.9 code step from slow_cold to fast_hot, and `doc/tracking.md` gives the trials that split that drift.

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
| `doc/` | datasheet, design review, design failures, sign-off history, crossed corners, plots and the scripts that draw them |
