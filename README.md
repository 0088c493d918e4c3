# LAKRO

LAKRO is the channel-select filter of one baseband channel of a direct-conversion WCDMA receiver on SKY130. It is a fifth-order Butterworth low-pass with a 2.0 MHz corner that trims its own RC time constant each time its reset is released, so the corner holds within 5% over process, 1.62 to 1.98 V and -40 to 85 C without a factory table.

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

Release rst_n once the bias has settled (0.68 us after the supply ramp at slow_cold), and keep the clock running. The logic waits 16 cycles for the replica OTA and then runs two passes of 7 trials. In each trial the trial code goes to every bank, the replica integrates vref through R_rep for exactly one clock period, and the latch decides on the falling edge in the middle of the hold cycle. Five trials find the whole code and two fractional trials, which inject a half and then a quarter or three quarters of a step of charge, give each pass a 7-bit result. The second pass swaps the replica input, the thresholds and the plate step, so offsets enter the two passes with opposite signs, and the code is min((S + 4) >> 3, 31) of the sum S of both results. done rises on the 61st rising edge after the release (2.35 us), cal_en falls, the replica stops, and every bank holds the code until the next reset. While rst_n is low, done is low and the banks hold code 12, the nominal, so an uncalibrated channel sits near its typical corner.

## Modes

The static pin gsm is the mode pin of a GSM bandwidth (a 100 kHz corner from the same code), which is built only in part: gsm high puts the four filter OTAs at a quarter of their current and switches a second nulling segment into each, but the channel has no GSM resistor segments or added banks yet, so its corner stays near 2 MHz. Hold gsm low. The GSM benches and their open items are listed under Open items.

Once done is high, use_ext high puts code_ext on every bank one clock edge later, and use_ext low puts back the code found. During a search the banks follow the search whatever use_ext says, because an external code on the replica's bank would make every trial keep its bit. The datasheet gives the timing.

## Results

Every figure comes from the `.ci/run` of revision 7f5fa64 from a fresh clone with an empty HOME: `signoff run` on `signoff/lakro.toml` (SIGNOFF OPEN, only the pending rows open), `signoff/intcore.toml` and `signoff/crossed.toml` (both SIGNOFF PASS). The channel is simulated in ngspice with the kit's models, with all five integrator cores from their extracted layout (Magic, every capacitance kept, parallel fingers merged) and the other blocks from their schematic with estimated wire loads, and with the logic cosimulated through d_cosim and Verilator. The model rows come from the Verilog-A model with its parameters from block simulations of the extracted core at the same corner, and the logic rows from the search logic routed by OpenROAD. The last column says whether a limit is the specification's or the project's own.

<!-- results: written by doc/results.py from the values of the last signoff run, do not edit by hand -->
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
<!-- end of results -->

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Noise is the .noise estimate of the filtering state, because ngspice's devices are silent in transient. The power includes the 60 uW drawn from vref, and at fast_hot the channel draws 10.8 mW, because the bias follows 1/R. Over the corners and mismatch samples the calibrated corner spans 1.969 to 2.062 MHz (-1.6% to +3.1%). The replica and the filter drift apart by about 0.9 code step from slow_cold to fast_hot, so three slow_cold samples whose needed code lies near 3.9 take code 3.

![Calibrated response at the three corners](doc/response.png)

## Model, logic and layout

`model/lakro_ota.va` is the OTA as a macromodel for OpenVAF with `ddt` as its only memory, and `model/lakro_channel.spice` is the channel as the netlist of the filter synthesis. The `model` bench takes every parameter from block simulations at its corner, runs the 32-code sweep and the out-of-band two-tone test (10 and 20.2 MHz), and compares the model's corner with the transistor channel at codes 0, 12, 31 and the code nearest 2.0 MHz.

The search logic (`rtl/lakro_cal.sv`) has a self-checking bench, a reset test in Icarus, and `flow/run.sh`, which runs the kit's stock OpenROAD flow on sky130_fd_sc_hd with a 38.46 ns clock at the slow and fast corners with a 5% derate (`doc/logic_routed.png`).

![Layout of the integrator core](doc/intcore_layout.png)

The integrator core is 309.72 x 106.56 um (`make gds`, `make extract`). Its input pair is a common centroid, its two banks are mirrored about the OTA's axis inside a ring of dummy units, and the output stage's drains come out as `drvp` and `drvn` so the stability bench can break each loop. `signoff run signoff/intcore.toml` runs DRC in Magic and KLayout (without the antenna and density rules), LVS in netgen, and the core alone in integrator 4's place at codes 0, 12 and 31.

## Sign-off time

The last `.ci/run`, of revision 7f5fa64 from a fresh clone with an empty HOME, took 44.0 minutes of wall time on 8 cores, over the aim of 30 minutes. The channel's benches summed to about 270 minutes of run time, 209 of them the 30 calibrations, so a machine with fewer cores takes longer in proportion. `make times` tabulates each bench's runs from the folders of the last whole sign-off. The history of the sign-off time, with the changes made to the calibration transient and the ones tried and not taken, is in `doc/signoff_history.md`.

## Open items

Items that are not met are listed in `signoff/pending`, which CI prints. Of the specification's rows only `logic_offset` is open. It carries the records of its three attempts as `out_of_reach`, because no search of this kind meets a half-step bound with any nonzero comparator offset (design review, finding F2), and it stays printed as unmet with its best figure (2 of 808 cases, 0.508 step). `signoff` labels every channel figure "schematic", although the integrator cores come from their extraction. The row `drawn_core` stands in for the label: it holds the extracted capacitance on integrator 1's virtual ground, which the schematic does not have. The latch's offset (21.7 mV at 3 sigma against its 5 mV target) and the OTA's noise (6.39 nV/rtHz white, 161 kHz 1/f corner, against 5 nV/rtHz and 30 kHz) miss their design targets, and the channel still meets its rows. The GSM bandwidth is open: its OTA bias, nulling segments, mode driver and benches are in place, while its resistor segments and added banks are not in the channel yet, so its rows are listed and not written. The replica and the filter drift apart by about 0.9 code step from slow_cold to fast_hot, and `doc/tracking.md` gives the trials that split that drift.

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
