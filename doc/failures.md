# Design failures

Each entry is a block that did not work when it was first simulated, why, and what changed. Channel figures come from `signoff sim` or `signoff run` of signoff/lakro.toml (or of benches/crossed.toml at the crossed corners) on the circuits of that moment, block figures from the block's own bench or sizing script under build/. They come from the schematic, except where an entry names the drawn core, whose figures come from its merged extraction.

## Channel

- **Replica resistor from the bandwidth formula.** R_rep of 7 units, from T / C(12.5) less the 2.8% charge shortfall of a 150 MHz one-pole OTA, calibrated to code 10 at tt and a corner of 2.10 MHz. The transistor replica ends 4.7% short, not 2.8%, because the chop and steering switches and the bank's parasitics add to the OTA's lag. R_rep is now 6 2/3 units, set from the replica's own transient at codes 12 and 13, and tt calibrates to code 12.
- **Trip point off centre at tt.** R_rep of 6 2/3 units, set from the replica alone with ideal taps, put the trip at code 12.84 in the whole channel instead of 12.5. tt still calibrated to code 12, but 7 of 8 mismatch samples at tt fell to code 13 (1.934 MHz). The cal bench now prints the interpolated trip code, and R_rep was set from it.
- **Switches in series with R_rep.** With 10 um chop and 5 um steering gates the calibrated corner ran from 2.048 MHz at slow_cold to 1.933 MHz at fast_hot. The gates' on-resistance, about 260 ohm at tt or 3.6% of R_rep, follows the corner while the leapfrog has no such switch, so the replica and the filter stopped tracking. The gates are four times wider, their drivers have a stronger last stage, and R_rep went back to 7 units. The corner now runs from 1.971 to 2.048 MHz.
- **Noise of the first leapfrog.** With equal peak swing at every node the passband gain was -1.0 dB and the noise 121.5 uVrms at tt, over the 120 uVrms limit. The leapfrog's resistors gave three quarters of it, mostly those of integrators 2 to 4. Integrator 1 now peaks at 0.56 of the output, which raises the gain ahead of the later integrators to +4.6 dB, and the noise is 75 uVrms.
- **Code range with the drawn core.** The drawn core adds about 202 fF across each bank at code 12 (130 fF between the fixed units' plates and 72 fF on the switched groups' top plates), so the channel with the schematic unit needed code 10.3 at tt and code 0.5 at res high, cap high and 85 C, the bottom of the range. sizing/filter.py takes that capacitance as `--core-extra` and gives a unit of 1023 ohm (l = 5.064 um), which brings the ideal code at tt back to 11.7.
- **Replica and filter apart at the corners, drawn core.** With R_rep of 7 1/16 units, set on the schematic core, the trip minus the ideal code was -0.15 step at tt, -0.54 at slow_cold and +0.13 at fast_hot on the drawn core. At 7 1/32 units the spread was centred (+0.05, -0.40, +0.39), but slow_cold still calibrated to code 3 and 2.061 MHz, because a code step there is 3.1% of the corner against 1.9% at fast_hot. At 7 units (+0.19, -0.27, +0.63) slow_cold takes code 4 and 1.998 MHz and fast_hot stays at code 24 and 1.972 MHz. The spread itself, about 0.9 step from slow_cold to fast_hot, was not traced further. Finite OTA bandwidth raises the filter's corner and shortens the replica's charge, so it moves the two apart as the bandwidth falls, and it is the likely cause.
- **Resistor chains in the unit cell file.** The composite resistors (half, 2, 4 ... 64 units) were first kept beside the unit in its cell file, and the whole-channel decks failed with unknown subcircuits because only the listed cell is taken from that file. They now live in a level of their own, `lakro_rchain`.
- **First cut of the GSM signal path.** Every leapfrog resistor and the pole resistor got a GSM segment of the same unit at its virtual-ground end, bridged in WCDMA by a switch of 1.20% of the resistor (the replica's own fraction for its chop and steering switches), and integrators 2 to 4 three more banks through a mode switch. With R_rep and the unit unchanged the trip sat +0.63 step from the ideal code at tt, because the switches lengthen every leapfrog resistor while the replica already carried its own, so R_rep took the same fraction (7 1/12 units) and the unit was trimmed to 4.960 um (2.002 MHz at code 12, 99.9 kHz in GSM). With the added banks' switches open in WCDMA their plates drifted towards 0 V and followed the outputs below vss, and HD3 at tt fell from -82.3 to -76.6 dBc; weak keepers to vcm brought it to -79.8 dBc. That version failed at the corners: the calibration transient's operating point did not converge at slow_cold, and at fast_hot the replica's drift from strobe to registering edge read 0.15 mV and its output headroom 18 mV. Both came from the keepers, which tie vcm, the replica's and every CMFB's reference, to six floating plates: without them the nominal calibration converges at slow_cold (code 4, 2.009 MHz) and at fast_hot reads 0.016 mV of drift and 81.5 mV of headroom (cal_crossed, extracted cores). The path is kept out of the channel until the plates have a level of their own and the whole sign-off has run with it.

## OTA

- **Injection-only CMFB with fixed loads.** The operating point latched with the outputs at 1.56 V at tt, because the largest injection only equalled the loads less the pair current. The sense side of the CMFB now sets the first-stage loads.
- **nfet_01v8 output stage.** Its Vgs of 0.74 V left the input pair in triode at fast_hot (Vds 0.09 V) and the output common mode 73 mV low. The output stage is nfet_01v8_lvt at gm/ID 14, with a low-gm/ID CMFB pair.
- **Load mirror at L = 2.** Its pole near 32 MHz sat at the common-mode crossover, for 28 to 38 degrees of CM phase margin. The CMFB current went to 80 uA (ratio 4.1) with L = 1 loads.
- **Probe at the OTA ports.** It never broke the loop inside the OTA and read -42 dB of CM loop gain. The stability bench now moves the sense elements to the load side of the probe.
- **mult in an instance expression.** `mult={7*mult}` on an instance line reads that instance's own mult, which gave seven times the capacitance. The bank passes the count through `.param copies={mult}`.
- **Slow-path CMFB for noise.** Large quiet loads behind a 250 kohm RC gave 4.9 nV/rtHz and a 63 kHz 1/f corner, but oscillated rail to rail at slow_cold start-up with a period of about 1.6 us. Abandoned.
- **Replica-tracking loads.** Extra pair fingers feeding the load diode left a stable state with the outputs at 0 V at fast_hot. Abandoned.
- **Split fixed and controlled loads.** Up to 22 mV of common-mode offset, so the slow_cold start-up missed its 20 mV window. Abandoned.
- **Common-mode margin at slow transistors and low resistors.** At ss, 1.62 V, -40 C with res and cap low the beta multiplier gives its largest current, the common-mode loop crosses at 70 MHz next to the load mirror's pole, and integrator 4's common-mode margin was 48.8 deg on the schematic (crossed-corner run). The sense capacitors went from 50 to 150 fF, whose zero near 21 MHz adds lead at the crossover: 57.4 deg there, and the drawn core at fast_hot went from 46.9 to 56.6 deg on its own bench. Halving the CMFB sense device instead moved the operating point at fast_hot and was dropped.
- **Replica OTA after cal_en.** An intermediate OTA latched with its outputs at 10 mV for about 1.1 us after its bias came back, with the reset switches tying its outputs to its inputs, so the replica settled in 32 to 46 cycles against the 16-cycle wait. The OTA whose sense side sets the loads recovers in 2 to 5 cycles.

## Comparator and ladder

- **Pin order of the first transmission gates.** They were wired d-s-g-b and the chop pin drew 267 uA. Found in the operating point and fixed.
- **Switches inside the sums.** Their resistance near 0.8 V moves steeply with voltage, so the trip moved 3.3 mV for 20 mV of replica common mode (the review asks for less than 1 mV). Two switch-free pairs of sums are now selected at the latch gates, and the shift is 0.5 mV.
- **Sum settling.** 100 kohm sums at w = 1.41 um settled with a 5 ns time constant, because the kit adds 65 fF of poly capacitance per node. They are 75 kohm now.
- **Narrow sums.** At w = 0.69 um the residue left by the chop was 1.9 mV sigma over 8 seeds. Widening to 1.41 um brought it to 1.1 mV.
- **Kickback of the latch's tail.** At fast_hot the tail node stepped from 0.69 to 1.98 V at the strobe and lifted both sums by about 0.5 V through the pair's gate capacitance. The sums relaxed into the replica outputs, one of them in triode, and the replica moved 0.106 mV between the strobe and the registering edge (0.27 mV at fs, 1.98 V, 85 C). NMOS sample switches now open the latch gates from the sums as the strobe rises, and the tail turns on two inverter delays later, so the kick stays on the gates.
- **Decision outside the filter's swing.** With taps 0.604 V apart the replica decided with one output at 0.135 V at fast_hot, its output NMOS 24 to 46 mV from triode. The tap pair is now 0.50 V apart, which puts the decision at vcm +- 0.25 V and leaves 58 to 83 mV.
- **Memory of the previous decision.** The comparator deck at tt over 8 mismatch samples failed in sample 2, where dec stayed low with 1 mV over the trip that the bisection had found. That failure was the deck's own. The pair's offset in that sample puts the trip 31.8 mV above the threshold at the replica (16 mV at the latch gates), outside the deck's +-20 mV window, so every step decided low and the bisection returned the window's edge. The deck now bisects over +-64 mV and stops with an error when a trip lands at an edge. The latch memory deck (`benches/latch_memory.sp`, strobes three clocks apart as in the search) then found a real memory at tt. After a previous strobe 250 mV above the trip, which leaves dec high, the trip moved by 0.65 mV, and after one 250 mV below by 0.008 mV. Before the second strobe the latch gates of the two cases were within 10 uV of each other, so the kick of regeneration had long settled through the sums. outp and outn rise together to about 0.9 V before they split, which is where the output inverters switch, and the NAND latch behind them loads the inverters according to the decision it holds, so it kicked back into the regenerating nodes. Two more inverter stages on each side now separate the latch from outp and outn, and the memory is 0.008 mV, the deck's resolution, at tt, slow_cold and fast_hot.
- **Latch pair offset.** The kit's pfet_01v8_lvt matching is 10.9 mV um per device, not the 5 mV um assumed, so the 3 sigma offset is 13 mV against the 5 mV target. The chop cancels it to first order. Still open, see the rounded mean below.

## Logic

- **vlnggen output name.** vlnggen names its library after a `.v` source, so `.sv` sources gave a hidden file called `.so`. The Makefile renames it.
- **Silent d_cosim load failure.** A library that does not load lets the run go on with zero outputs. The whole-channel bench fails when done never rises or the strobe count is wrong.
- **Rounded mean of two rounded codes.** With the measured latch offset of about half a code step, 286 of 800 offset cases of the logic bench landed more than half a step from the ideal code. Each pass now adds two fractional trials, made by a charge step on one extra unit capacitor at each virtual ground, and the code is the rounded sum of both 7-bit results: 0 of 800.
- **Plate step on the integrating edge.** Stepping plate B as integration began drew its charge through the loaded ladder while R_rep was integrating, and the taps' sag cut the injected charge by 10 to 29% (found by reading the plan). The plate now steps at the edge that starts the hold, when R_rep is steered away.
- **Top clamp of a pass.** A pass that keeps every bit read 127 for any needed code above 31, so with a 5.3% latch offset a needed code of 28 came out 29. At the top the fractional trials test code 31 with the threshold raised by the complement of the shift.
- **Bottom of the chopped pass.** With a latch offset of +3 sigma and a needed code below 1.49, the chopped pass would read below code 0 and stops at result 0, so needed code 1.10 gives code 2, 0.90 step off (logic bench, row logic_worst_step). The bound of 0.81 step was derived without that clip. Not fixed: a negative fraction needs more trials than the 64-cycle limit leaves, and no corner or crossing needs a code below 1.98.
- **Bias of the two-pass mean.** The passes read through thresholds (1 - e) and (1 + e), so their mean sits e^2 (28 + N) / (1 - e^2) high, and with a half-step offset needed code 2.4922 gives code 3, 0.508 step off (row logic_offset, 2 of 808 cases). The bench's grid had missed both cases. Not fixed: each pass quantizes before the mean, so any nonzero offset fails some needed code near a half step.
- **Logic bench tie.** At whole needed codes the trial at the needed code ties, so the passes read 4t - 1 or 4t. The check accepts either.
- **Cosimulation smoke deck.** With done at cycle 59 the deck's 2.1 us window was too short (now 2.8 us), and `let kept = decision > 0.9` in the control language wrote a file named `0.9` (now an `if`).

## Bias and drivers

- **Bias resistor.** The square-law estimate ignored the body effect on the wide device, and the first resistor gave 7.9 uA. It is trimmed to l = 27.6 um for 10.0 uA at tt, and the sizing script scales the Vgs difference by 0.83.
- **Code-line drivers.** With P/N of 2.6, slow_cold gave a 0.99 ns rise on d3 and 114 ps of rise-fall mismatch. P/N of 3 with wider stages gives 0.58 ns and 34 ps.
- **Phase drivers after the replica switches were widened.** With their loads raised to 0.26 pF (rep_int) and 0.5 pF (chop), the drivers gave 535 ps edges, 76 ps of rise-fall mismatch and 70 ps of complement skew at slow_cold. Their last two stages now scale with the load (drive 4 and 7), for 102 ps, 34 ps and 6 ps.
- **Plate select drivers.** The first inverter pairs on the seven plate lines gave 289 ps edges at slow_cold. They are about 2.7 times wider, for 111.5 ps.
- **`m` on a resistor unit.** `lakro_runit m=16` gave one unit's resistance, because the kit's res_high_po takes mult for mismatch only. R_rep's sixteenth is sixteen separate instances.
- **Plate selects ahead of the steering pair.** The plate selects passed two inverters and the steering pair four stages into 0.26 pF, so the first select crossed 179 to 308 ps before the steering pair's last crossing (drivers deck at the three corners), and part of the plate's charge was drawn from the taps while the replica still integrated. Read afterwards from the waveforms of the cal runs of revision fea4e7d, the plate step came out up to 10% short at tt and up to 18% short at fast_hot. Four inverters ahead of each select, two of them with 0.5 um gates and a wider PMOS in the first to keep rise and fall matched, now delay the selects by 107 to 230 ps behind the steering pair. Two minimum inverters ahead of the select stage were not enough (still 38 to 48 ps early), and one and then two 0.5 um stages gave 115 and 64 ps between rise and fall at slow_cold, over the 50 ps row, until the first stage's PMOS was widened to 1.6 um (32 ps).
- **Replica bias line.** 10 uA pulling the line down from vdd took about 16 cycles at slow_cold. A boost that stops once a copy of the OTA's diode conducts brings it to 9 cycles.
- **Narrow bias fingers.** Splitting each 5.6 um filter line into four 1.4 um fingers, so that three can be switched off in GSM, gave 8.37 uA in place of 10.04 uA at tt, because a narrow finger's threshold differs from that of the 5.6 um reference diode. The reference diode and the replica line now use the same fingers on the same source switches, and a line gives 10.03 uA.

## Drawn integrator core

Figures of this section come from the drawn core's own bench (`core`, the extracted core alone in integrator 4's place) in `signoff run signoff/intcore.toml`, or from Magic and KLayout while drawing.

- **Common-mode margin after extraction.** With the 50 fF sense capacitors the extracted core had 46.9 deg at fast_hot (schematic, same bench, 52.2 deg). The input pair's own n-well on the tail (about 100 fF) cost about 2 deg, and the wiring of nbias, ibias and cms the rest. A tight pair well, the sense resistors in one line with cms on the axis, the mirror gate line in poly and li only, short met1 on the PMOS drains and narrow top-plate metal gained about 1.5 deg. The 150 fF sense capacitors brought it to 56.6 deg (common mode) and 51.6 deg (differential).
- **Top-plate metal over the banks.** A met4 sheet over each MIM unit is read by extraction as met4 over the met3 plate, a coupling that the top plate shields in silicon. The top plates are contacted by narrow met4 strips.
- **npc.2.** A separate npc per gate contact on the 16-unit switch broke the spacing rule in KLayout's deck. One npc covers each gate bar.
- **met1.4 and met1.2.** The gate stubs on the bottom side missed their contacts. Their extent was fixed.
- **li.5.** The li on the dummy-gate ties was too short and now runs past the contact.
- **met2.5.** A via on the vdd ring was not covered by met2.
- **Split nets in LVS.** cms and nbias split because their vertical connections landed beyond the CMFB tracks, which were lengthened.
- **rpm.2.** A notch between the two sense resistors' implant regions was bridged with one region.
- **A Miller capacitor on the other side of its nulling resistor.** This was to be the planted compensation fault, but the series RC is the same either way (66.3 and 56.3 deg at tt before and after, schematic). The planted fault shorts the nulling resistors in both views instead.
- **Extraction order from build to build.** Magic writes the core's capacitors in an order that changes from one build to the next, with the same elements and values. ngspice's rounding follows the order of the elements, and the calibration transient carried the difference into its figures: plate_shift read 7.18% and 9.05% at slow_cold, and the trip code moved by 0.004 step, from two builds of one commit. `layout/extract_merged.py` now writes the merged devices and the capacitors in one sorted order and names the capacitors in that order, and a test extracts the core twice and compares the two files byte for byte.
- **Extraction for the channel.** Magic's netlist has 429 devices (229 MOS with dummies, 196 MIM units, 4 resistors). The merged extraction (`layout/extract_merged.py`) has 52 and keeps every capacitor (2081.5 fF); one core deck runs in 1.2 s against 3.7 s, with margins within 0.2 deg.
- **Gate stubs between short gates.** The first drawing of the GSM nulling switch put gate stubs between its 0.15 um gates, which shorted the far strips to `gsmb`, and LVS showed `gsmb` on the Miller capacitors' top plates. The gate bar now leaves in li to a via stack at the row end, inside the ring, as the bank switches do.
- **Core bench on the flat extraction.** The GSM banks of the core's own bench were unknown subcircuits, because the extracted core does not define `lakro_capbank`. The bench includes the bank and the bias from their schematics when the netlist lacks them.
- **Margin at fast_hot with the first nulling segment at l = 2.** The schematic gave 57.0 deg, and extraction had taken 3.6 deg from the earlier core, so the drawn core would have landed near 53.4 deg against the 55 deg aim. The first segment is l = 2.5 (607 ohm), for 56.9 deg on the extraction.

## Testbenches

- **Trapezoidal ringing.** The trapezoidal rule rang by about 1 mV from step to step on the replica outputs in the start-up bench, which read as a settling failure. That bench uses Gear integration.
- **Plate step read from the virtual ground's settling.** The first plate-step measurement took the replica's jump from the moment plate B began to move and read 384% at tt, because the replica still grows by about 3.5% after the integrating edge as its OTA settles. The bench then fitted that growth against the code over each pass's whole-code trials and took it out before comparing the jump.
- **Clock edges read through a bridge.** The logic took its clock and reset through an adc_bridge from 100 ps analog ramps, and the bridge reads a crossing only at the next time point. Inside the ramp that point moved with the grid, so every logic edge came 1 to 38 ps late, and one trial's integration differed by up to 63 ps between two grids, which moved the replica's output at the strobe by up to 0.8 mV (cal at a6e1d8a, extracted cores, 200 ps against 100 ps step cap at tt, slow_cold and fast_hot). A 1 ps ramp did not cure it, because ngspice at times stepped over the pulse's corners and the edge came 50 ps late. The logic now takes clock and reset as events from a d_source file, and an output bridge makes their analog copies for the measures.
- **Plate step read at the integrating edge.** The measure read the replica at the clock crossing that ends the integration and carried it to the strobe through a growth fitted over the whole-code trials. Per trial it moved by up to 14 points of percent between a 200 ps and a 100 ps step cap (same run as above). It now reads each fractional trial against the whole-code trial of its pass at the same code, from 1 ns before the edge to the strobe.
- **Attempt records as text.** `out_of_reach` of `logic_offset` first named its three attempts as sentences, and the sign-off of revision 84dd2aa reported each as a missing file. The records are now files in `doc/attempts/`, which the row names.
- **Less-than in the control language.** `let early = a < b ? a : b` in the drivers deck read `<` as a redirection and left the vector undefined. The deck uses `lt`.
- **A low decision below ground.** With the comparator's three-stage output inverters, dec settled at -7 nV at slow_cold, and the comparator decks, which took any negative reading for the -1 that a failed measure leaves, stopped with "no decision read". They now take only a reading below -0.5 V as missing. In the same run the decision-time check at slow_cold counted a crossing of dec at the first strobe, because the operating point had left the NAND latch at 0.81 V, half the supply. It now counts from the second strobe.
- **Comparator bench artefacts.** An input step 12 ns before the strobe showed a false 4.3 mV, and a trip referred to the source behind 100 ohm a false 0.8 mV. The bench follows the reset, integrate and hold sequence and reads the trip at the replica nodes.
- **Resistor scale on the body alone.** The resistor-scale runs scaled only res_high_po's sheet resistance. The head, about 160 of a unit's 1023 ohm with a factor of its own, stayed, so "0.8 and 1.2" were 0.831 and 1.169 of each unit and the codes found were 20 and 6. Body and head now scale together, the bench measures one unit and stops beyond 0.5%, and the codes are 22 and 5.
- **Loops at the nominal code only.** The stability bench held code 12 and returned the output's common mode to an ideal 0.5 V, while the channel runs at code 4 at slow_cold and 24 at fast_hot. At codes 0 and 31 on the channel's own load, integrator 4 at code 31 sets both rows, 2.2 deg lower at fast_hot than at code 12.

## Model, logic modes and flow

- **Bank read 0.5 pF high.** The model bench first drove one output of the extracted core and read the current in the opposite virtual ground's source: 5.73 pF at code 12, and model corners 12%, 8% and 5.5% low at codes 0, 12 and 31 (tt). Driving one output moves the common mode, the CMFB and, with the drains joined, the Miller capacitors move the first stage, and the input pair's gate-drain current adds to the bank's. The outputs are now driven in antiphase with the output-stage drains held apart: 5.235 pF, the same as with the first-stage nodes held, and the model within 1.0% of the transistors.
- **Unity frequency from the 0 dB crossing.** The open-loop gain of the core crosses 0 dB near 593 MHz, because the pair's and the Miller capacitors' feedforward hold it near 1 above about 300 MHz. The model takes the unity frequency of the one-pole response that matches the open-loop gain at 2 MHz (204 MHz at tt).
- **Two-tone floor of the model.** With ngspice's steps chosen by truncation error, a model with no nonlinearity gave a product 110 dB below the tones, as large as the real one, because the steps follow the tones' envelope. The model's two-tone deck holds its steps fixed at the largest one (`trtol=1e7`), for a floor of -253 dBV.
- **Open-loop sweep of 8000 points.** It took 7.5 minutes. The deck now sweeps coarsely and then finely about the null found, in about 10 s.
- **Release of rst_n.** With rst_n's release asynchronous to the clock, a release near a rising edge could reach the state register and cal_en's register on different edges and leave cal_en low for the whole search. The flow also found 0.17 ns of recovery slack at the falling-edge strobe register with rst_n budgeted at half a period. The release now passes a two-flop synchroniser, so done rises on the 61st edge instead of the 59th.
- **Smoke deck after the synchroniser.** The d_cosim smoke deck read the decisions at fixed edges from the release and gave passes of 31 and 80. Its edges moved by two.
- **Reset test with floating inputs.** The first Icarus reset test after the external-code mode left use_ext and code_ext undriven and counted code[4:0] unknown after done (5 outputs). The test drives both from time 0 and toggles them after done.
- **Rounding at a clipped pass.** With code = (S + 5) >> 3, a chopped pass that reads below code 0 stops at result 0, and needed code 1.10 with a +3 sigma latch offset gave code 2 (0.90 step, design review F1). Dropping the eighth that corrects each pass's truncation gives code 1 there and 0.62 step at worst over the logic bench, and the same code as before wherever the two passes' sum is not 3 modulo 8. On the transistors, in the run of a0c5c9c, slow_cold's fourth mismatch sample (needed 3.89, passes 15 and 12) took code 3 (2.057 MHz) where 5/8 gives code 4, because the replica reads about a quarter step low at slow_cold. In the run of 7262835 the same sample read 15 and 13 and took code 4, and in the run of b56a4ae it took code 3 again and slow_cold's first sample (needed 3.95, passes 13 and 14) took code 3 too (2.061 MHz, +3.1%), because the calibration transient does not repeat bit for bit. Keeping 5/8 and dropping the eighth only when a pass ends at result 0 gives 0.73 step on the logic bench and leaves every code of the corners and samples as before. It was tried on the logic bench only.
- **Bench against a rebuilt library.** A drift run stopped with "done never rose" because `make cosim` replaced the d_cosim library with one of another port count while its deck was starting. Rebuild the library only when no channel bench is running.
