# LAKRO datasheet

LAKRO is the channel-select filter for one baseband channel (I or Q) of a direct-conversion WCDMA receiver on SKY130. You place it between the mixer's baseband output and the ADC driver. It is a fifth-order Butterworth low-pass filter with a 2.0 MHz corner, and it trims its own RC time constant each time you release its reset, so the corner lands within 5% of 2.0 MHz at any process, supply from 1.62 to 1.98 V and temperature from -40 to 85 C at which it is calibrated, without a factory table.

The signal passes a passive real pole and then a fourth-order opamp-RC leapfrog of four integrators. A replica integrator, made of the same OTA, capacitor bank and resistor unit, integrates a fraction of vref for exactly one period of the 26 MHz clock. A StrongARM latch compares its output with a threshold taken from the same ladder, and a successive-approximation search sets one 5-bit code that every capacitor bank then holds. The calibration is ratiometric to vref, so the reference's own accuracy does not move the corner.

## Block diagram

```
              Rp           Rin1
 inp/inn --/\/\/--+----/\/\/----[INT1]--[INT2]--[INT3]--[INT4]----> outp/outn
                  |              ^  |     ^  |     ^  |     |
              [POLE BANK]        |  +-----+  +-----+  +-----+     leapfrog
                  |              +---------------------------+
                 vss
 vref --[LADDER]--+-- vcm (every CMFB reference, vcm pin)
                  +-- input taps --[CHOP]--[R_rep, STEERING]--[REPLICA INT]--+
                  +-- plate taps ------------[PLATE MUX]--------^            |
                  +-- threshold taps --[CHOP]-------------------[SUMS]--[STRONGARM]-- dec
 clk, rst_n, use_ext, code_ext[4:0] --> [SEARCH LOGIC] -- code[4:0] --> [DRIVERS] --> every bank
                    done <--           -- rep_rst rep_int chop strobe cal_en plate[6:0] --> [DRIVERS]
 [BIAS: beta multiplier with start-up] --> every OTA and the comparator
```

Every capacitor of the channel, the replica's included, is the same bank: 28 fixed cap_mim_m3_1 units and switched groups of 1, 2, 4, 8 and 16 units (125 fF each), so C(code) = (28 + code) Cu. Every resistor is a series or parallel set of one res_high_po unit, so every coefficient of the filter is a ratio of units.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | differential input, common mode at vcm within 50 mV, from a 100 ohm source per side |
| outp, outn | output | differential output at vcm, for a load of 1 pF per side and 50 kohm differential |
| vref | input | 1.2 V reference from up to 1 kohm, present whenever the filter runs |
| vcm | output | common-mode level, 5/12 of vref (0.50 V), high impedance, for the driving stage |
| clk | input | 26 MHz reference clock |
| rst_n | input | active low; its release starts a calibration |
| use_ext | input | after done, high puts code_ext on every bank, low puts back the code found |
| code_ext[4:0] | input | external code, used only after done while use_ext is high |
| done | output | high once the code is found |
| code[4:0] | output | the code on the banks |
| gsm | input | static; hold low. High puts the filter OTAs at a quarter of their current for a GSM bandwidth that is not complete |

The analog channel is the subcircuit `lakro_top` in `circuit/lakro_top.spice`, and the search logic is the module `lakro_cal` in `rtl/lakro_cal.sv`. clk, rst_n, use_ext, code_ext, done and code are ports of `lakro_cal`. The two are joined by the logic lines `l_rst`, `l_int`, `l_chop`, `l_strobe`, `l_calen`, `l_c0` to `l_c4` and `l_plate0` to `l_plate6` (from the logic's outputs to `lakro_top`) and `dec` (the latch's decision, to the logic's `cmp` input).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.80 | 1.98 | V |
| Junction temperature | -40 | 27 | 85 | C |
| vref | | 1.20 | | V |
| vref source resistance | | 100 | 1000 | ohm |
| Clock frequency | | 26 | | MHz |
| Input common mode | vcm - 50 mV | vcm | vcm + 50 mV | |
| Output load, each side | | 1 | | pF |
| Output load, differential | | 50 | | kohm |

Corners simulated: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, res_high_po and cap_mim_m3_1 high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low), and eight crossed corners (`doc/crossed_corners.md`).

## Calibration

Release rst_n only after the bias has settled (worst 0.66 us after the supply ramp in the run below). The release starts the search, and the clock must run throughout. Every edge below is a rising edge of clk counted from the release.

| Rising edge | Event |
|---|---|
| 1 and 2 | the release passes the two-flop synchroniser, every output keeps its reset value |
| 3 | cal_en rises, the replica OTA and the comparator start, the replica is held in reset |
| 4 to 19 | wait of 16 cycles for the replica OTA and its common-mode loop |
| 19 | first trial code (16) on every bank |
| 20 to 40 | first pass: 7 trials of 3 cycles (reset, integrate for one period, hold with the strobe on the falling edge) |
| 41 to 61 | second pass with the replica input, the thresholds and the plate step swapped (chop) |
| 61 | done rises, the code found (or code_ext) goes to every bank, cal_en falls and the replica stops |

Each pass tries 5 whole-code bits, MSB first, and then two fractional trials that move the replica's output by a half and by a quarter or three quarters of a code step, so it gives a 7-bit result. The code is min((S + 4) >> 3, 31), where S is the sum of both passes' results, so offsets of the replica and the latch cancel to first order. The whole calibration takes 61 cycles (2.35 us at 26 MHz). While rst_n is low, done is low and the banks hold code 12, the nominal, so an uncalibrated channel sits near its typical corner. A later reset starts a new calibration. The code is not updated while the filter runs, so the corner then follows res_high_po's temperature coefficient, and a code found near one end of the temperature range and held to the other leaves the 5% window at some corners. Release rst_n again after a large change of temperature.

## External-code mode

During a calibration the banks always follow the search, whatever use_ext says, because an external code on the replica's bank would make every trial keep its bit. Once done is high, use_ext high puts code_ext on every bank, and use_ext low puts back the code found, which stays registered until the next reset. The banks take a change of use_ext or code_ext on the next rising edge of clk, so keep the clock running while you use the mode. code_ext has no synchroniser: change it away from that edge, or the banks can hold a mix of old and new bits for one cycle. You can use it to hold a code from an earlier calibration, to step the corner for a test, or to share one code between the I and Q channels.

## Electrical characteristics

The table gives the least, the typical (tt) and the largest figure over the three corners, and over the mismatch samples where the conditions say so. Run CI is the `.ci/run` of revision 42fda15 from a fresh clone with an empty HOME, whose `signoff run` simulated every figure in ngspice with the kit's models, with gsm low. Run iip3 is `make iip3` on a fresh clone of the same revision. The Netlist column says what was simulated. "extracted" is the whole channel with all five integrator cores from their extracted layout (Magic, parasitic capacitance, parallel fingers merged) and the other blocks from their schematic with estimated wire loads. "model" is the Verilog-A model with its parameters from block simulations of the extracted core at the same corner, and "routed" the search logic's routed netlist in OpenROAD. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low).

<!-- characteristics: written by doc/characteristics.py from the run folders, do not edit by hand -->
| Parameter | Conditions | Min | Typ | Max | Unit | Netlist | Run |
|---|---|---|---|---|---|---|---|
| -3 dB corner after calibration | tt, slow_cold, fast_hot | 1.972 | 1.987 | 1.997 | MHz | extracted | CI |
| -3 dB corner after calibration | 8 mismatch samples at each corner | 1.932 |  | 2.003 | MHz | extracted | CI |
| -3 dB corner after calibration | tt, every res_high_po scaled by 0.8 and 1.2 | 1.983 |  | 2.020 | MHz | extracted | CI |
| Code found | tt, slow_cold, fast_hot | 4 | 12 | 24 |  | extracted | CI |
| Calibration time | rising clk edges from rst_n release to done |  | 61 | 61 | cycles | extracted | CI |
| Passband gain | 1 kHz | 4.5 | 4.6 | 4.6 | dB | extracted | CI |
| Attenuation at 10 MHz | below the passband | 71.3 | 71.4 | 71.7 | dB | extracted | CI |
| Third harmonic | 500 kHz tone at 1 Vppd output | -87.3 | -82.3 | -71.0 | dBc | extracted | CI |
| Input-referred noise | 1 kHz to 2 MHz, tt, .noise estimate |  | 73.8 |  | uVrms | extracted | CI |
| Supply power while filtering | vdd and vref, after calibration | 4.02 | 6.76 | 10.77 | mW | extracted | CI |
| OTA phase margin, differential | least of the five OTAs in place | 58.8 | 64.6 | 72.6 | deg | extracted | CI |
| OTA phase margin, common mode | least of the five OTAs in place | 62.0 | 63.0 | 65.9 | deg | extracted | CI |
| Core phase margin | drawn core alone with integrator 4's load, gsm low and high | 56.9 | 60.0 | 61.2 | deg | extracted | CI |
| Bias settling | after a fast or slow supply ramp | 0.12 | 0.30 | 0.66 | us | extracted | CI |
| -3 dB corner, code held from 27 C | tt at -40 C and 85 C | 1.929 | 1.987 | 2.036 | MHz | extracted | CI |
| Model corner against the transistors | codes 0, 12, 31 and the code nearest 2.0 MHz | 0.95 | 1.01 | 1.01 | % | model and extracted | CI |
| Tuning range | smaller side of the RC range of codes 0 to 31 about code 12 | 30.3 | 30.3 | 30.4 | % | extracted | CI |
| Out-of-band IIP3 | equal tones at 10 and 20.2 MHz, product at 200 kHz | 49.7 | 56.3 | 58.8 | dBV | model | CI |
| Out-of-band IIP3 | as above, tt, code 12 |  | 53.4 |  | dBV | extracted | iip3 |
| Search logic setup slack | routed, slow and fast, 5% derate |  | 3.65 |  | ns | routed | CI |
| Search logic hold slack | routed, slow and fast, 5% derate |  | 0.094 |  | ns | routed | CI |
<!-- end of characteristics -->

Noise is the .noise estimate of the filtering state, because ngspice's devices are silent in transient. The power includes the 60 uW drawn from vref. The bias current follows 1/R, so the channel draws the most at fast_hot. At slow_cold the replica reads a little below the filter's need, so a part whose needed code lies just under a whole code (near 3.9) can take the code below and sit up to about 3% above 2.0 MHz, still inside the 5% window. The drift row holds the code found at 27 C and changes only the temperature, so the corner then follows res_high_po's temperature coefficient (the kit's cap_mim_m3_1 has none). The IIP3 figures use each tone's differential rms amplitude at inp and inn, with the third-order product at 200 kHz referred to the input through the passband gain. The model's IIP3 comes from the input pair's third-order coefficient alone, measured with the first stage's outputs held.

## Typical performance curves

![Calibrated response at the three corners](response.png)

The response after calibration at the three corners, from the cal bench of run CI (extracted cores).

![Corner against code](code_sweep.png)

The corner against the code from the model's 32-code sweep at each corner (lines), with the transistor channel at codes 0, 12, 31 and the code nearest 2.0 MHz (points), from the model bench of run CI. The dashed line is 2.0 MHz and the band 5% about it.

![Output spectrum at the HD3 tone](hd3_spectrum.png)

The output spectrum with a 500 kHz tone at 1 Vppd after calibration at tt, from the hd3 bench of run CI (extracted cores). The lines near -104 dBc at 7.5, 8.5 and 15.5 MHz are not harmonics of the tone and were not traced.

![Layout of the integrator core](intcore_layout.png)

The drawn integrator core (309.72 x 107.76 um): the OTA in the middle, its two capacitor banks mirrored about its axis, each with a ring of dummy units.

![Routed search logic](logic_routed.png)

The search logic routed on sky130_fd_sc_hd by the stock OpenROAD flow (`make logic-plot`).

The plots are drawn by `doc/plot_response.py`, `doc/plot_code_sweep.py`, `doc/plot_hd3.py` and `doc/plot_gds.py` from the run folders (`make plots`).

## Open items

The project's open items stand in `signoff/pending`. Those that matter to you are these.

- With a comparator offset of a quarter or half a code step, 2 of the logic bench's 808 cases land more than half a step from the code needed (0.508 step at worst; logic bench in Icarus on the RTL around a model of the replica and latch, `.ci/run` of revision 42fda15). Two passes whose thresholds are moved by the offset in opposite directions read their mean slightly high, and no search of this kind with a nonzero offset stays within half a step near every half code. With the input pair's 3 sigma offset of 13.3 mV the code stays within 0.62 step of the one needed (same bench and run). With the latch's measured 21.7 mV it lands further off near some needed codes, beyond the 0.81 step of logic_worst_step.
- The latch's 3 sigma offset is 21.7 mV at its gates against the 5 mV design target. It is three times the standard deviation of 16 mismatch samples at tt on the schematic (`signoff sim benches/crossed.toml cmp --corner tt --samples 16 -j 8`, revision 6ca8b4b, with the three-stage output inverters; 21.8 mV at revision 5f5c92a with one stage), where each sample's offset is a quarter of the sum of its two chop states' trip offsets at the replica. The samples range from -8.3 to +16.0 mV, and with 16 samples the 95% interval of the 3 sigma figure is 16 to 34 mV. By the kit's matching the input pair alone gives 13.3 mV, and the rest, most likely from the latch's cross-coupled devices, has not been traced. The chopped second pass cancels the offset to first order.
- The OTA's input-referred white noise (6.39 nV/rtHz at 10 MHz) and 1/f corner (161 kHz, where the 1/f power equals the white power) miss their design targets of 5 nV/rtHz and 30 kHz. Both come from `.noise` on the drawn core's extraction at tt and code 12, biased by the bias generator's schematic, with the loop closed for DC only (`signoff sim benches/crossed.toml ota_noise --corner tt --samples 0` at revision 9296d5b, run by hand and not in CI). The channel meets its noise limit.
- The mismatch of the comparator's two pairs of resistive sums is not cancelled by the chop (about 0.2% of RC at 3 sigma by hand) and has not been simulated on its own.
- The sign-off tool labels the channel's figures "schematic" and the model's too. The table above says what each run simulated.
