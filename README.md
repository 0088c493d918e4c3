# LAKRO

LAKRO is the channel-select filter of one baseband channel of a direct-conversion WCDMA receiver on SKY130. It is a fifth-order Butterworth low-pass with a 2.0 MHz corner that trims its own RC time constant at start-up. A passive real pole at the input is followed by a fourth-order opamp-RC leapfrog. A replica integrator, built from the same OTA, capacitor bank and resistor unit, integrates a reference for one period of the 26 MHz clock. A StrongARM latch compares its output with a fixed fraction of that reference, and a successive-approximation search in SystemVerilog sets the one 5-bit code that every capacitor bank holds.

```
              Rp           Rin1
 inp/inn --/\/\/--+----/\/\/----[INT1]--[INT2]--[INT3]--[INT4]----> outp/outn
                  |              ^  |     ^  |     ^  |     |
              [POLE BANK]        |  +-----+  +-----+  +-----+     leapfrog
                  |              +---------------------------+
                 vss
 vref --[LADDER]--+-- vcm (every CMFB reference, vcm pin)
                  +-- thh, thl --[CHOP]--[R_rep, STEERING]--[REPLICA INT]--+
                  +-- thh, thl --[CHOP]--------------------------[SUMS]--[STRONGARM]-- dec
 clk, rst_n --> [SEARCH LOGIC] -- code[4:0] --> [DRIVERS] --> every bank
                               -- rep_rst rep_int chop strobe cal_en --> [DRIVERS] --> replica, comparator
 [BIAS: beta multiplier with start-up] --> every OTA
```

Every circuit is hand-written SPICE under `circuit/`, one block a file, sized from gm/ID tables by the scripts in `sizing/`. The search logic is `rtl/lakro_cal.sv`.

## Results

Every figure below comes from the schematic (no layout is drawn yet), simulated in ngspice with the kit's models, junction areas and estimated wire loads, by the `.ci/run` of revision f9c35c5 from a fresh clone, which ran `signoff run signoff/lakro.toml` and ended SIGNOFF OPEN (the run of f331472 gave the same figures). The whole channel calibrates in each run, with the logic cosimulated through d_cosim and Verilator.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| -3 dB corner after calibration | 1.987 MHz | 2.048 MHz | 1.971 MHz | 1.90 to 2.10 MHz |
| Corner over 8 mismatch samples at each corner | 1.984 to 1.990 MHz | 1.985 to 2.052 MHz | 1.969 to 1.974 MHz | 1.90 to 2.10 MHz |
| Corner with every resistor scaled by 0.8 and 1.2 | 1.985 and 2.008 MHz | | | 1.90 to 2.10 MHz |
| Code found | 12 | 3 | 24 | |
| Cycles from reset release to done | 47 | 47 | 47 | 64 |
| Attenuation at 10 MHz | 71.4 dB | 70.6 dB | 71.3 dB | 55 dB min |
| HD3, 500 kHz, 1 Vppd out | -82.3 dBc | -87.9 dBc | -71.2 dBc | -50 dBc |
| Input noise, 1 kHz to 2 MHz, .noise | 75.3 uVrms | | | 120 uVrms |
| Power while filtering, 1.8 V, 27 C | 6.77 mW | | | 9.5 mW |
| Least OTA phase margin, differential | 66.2 deg | 72.3 deg | 60.8 deg | 50 deg |
| Least OTA phase margin, common mode | 56.8 deg | 59.8 deg | 54.6 deg | 50 deg |
| Bias settling after a supply ramp | 0.29 us | 0.65 us | 0.11 us | 20 us |
| Replica OTA settling after cal_en | 4.4 cycles | 4.0 cycles | 7.2 cycles | 16 cycles (the logic's wait) |
| Passband gain | +4.6 dB | +4.6 dB | +4.5 dB | |

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). Noise is the .noise estimate of the filtering state, because ngspice's devices are silent in transient. The power figure includes the 60 uW drawn from vref. At fast_hot the channel draws 10.8 mW, because the bias current follows 1/R. Items that are not met or not built yet are listed in `signoff/pending`, which CI prints.

![Calibrated response at the three corners](doc/response.png)

The plot is drawn by `doc/plot_response.py` from the same run.

## Getting started

You need the machine's `signoff` command, ngspice, Verilator, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and only its last line `SIGNOFF PASS` means signed off. While items stay on the pending list the verdict is `SIGNOFF OPEN`.

Run the whole-channel calibration at the typical corner (this also sets up the Python packages and builds the logic):

```
make cal
```

It prints the code, both passes' codes, the cycles to done and the corner for tt, for tt with the resistors scaled by 0.8 and 1.2, and for tt with vref from 1 kohm. The four runs take about 4 minutes on 8 cores.

Run the tests:

```
make test
```

`make signoff` runs every check at every corner (about 20 minutes on 8 cores), and `.ci/run` does all of it from a fresh clone.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | differential input, common mode at vcm within 50 mV, from 100 ohm per side |
| outp, outn | out | differential output at vcm, into 1 pF per side and 50 kohm differential |
| vref | in | 1.2 V from 100 ohm, present whenever the filter runs |
| vcm | out | 5/12 of vref (0.50 V), high impedance, for the driving stage |
| clk | in | 26 MHz reference clock (to the search logic) |
| rst_n | in | active low; its release starts a calibration |
| done | out | high once the code is found and latched |
| code[4:0] | out | the code in use |

`lakro_top` carries the analog ports and the logic lines (`l_rst`, `l_int`, `l_chop`, `l_strobe`, `l_calen`, `l_c0` to `l_c4` in, `dec` out) between the channel and `lakro_cal`.

## Calibration

Release rst_n once the bias has settled (0.65 us after the supply ramp at slow_cold). cal_en then rises, and the logic waits 16 cycles for the replica OTA, which settles in 4 to 7 cycles. Each pass tries 5 bits, MSB first, 3 cycles a bit: the trial code goes to every bank with the replica reset, the replica integrates vref through R_rep for exactly one clock period, and the comparator is strobed on the falling edge in the middle of the hold cycle. A bit is kept while the replica ends above the threshold. The second pass swaps the replica input and the thresholds, so offsets enter the two passes with opposite signs. The code is the mean of the two passes, rounded up at one half, and done rises on the 47th rising edge after the release. After done the replica OTA is switched off and the banks hold the code until the next reset.

During reset the code is 12, the nominal, so an uncalibrated channel sits near its typical corner. An external-code mode is not built yet. When it is, the banks must follow the search until done and take the external code only after done, because an external code on the replica's bank during the search makes every trial keep its bit.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block |
| `sizing/` | gm/ID tables (`make gmid`), the leapfrog synthesis and predistortion, the bank's code table, and each block's sizing |
| `rtl/` | search logic, its cosimulation wrapper and testbenches |
| `benches/` | ngspice decks and the commands that build them, and the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures and the datasheet plot |
