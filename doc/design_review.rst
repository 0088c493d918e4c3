Design review
=============

The plan was reviewed against the specification before the design started, and a second reading added three cases. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. The status column says what the runs of the schematic show now. Figures come from the schematic, in the ``.ci/run`` of revision f9c35c5, except where a row says it was run by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 17 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - A threshold raised by half a step where it had to be lowered makes the search land one code low (code 11 at tt, corner 2.3% high).
     - major
     - The trip point sits half a code step on the large-capacitance side, R_rep C(12.5) = a T_clk / k at tt.
     - Logic bench over RC from 0.72 to 1.35 (``logic.failures``), cal at tt.
     - Met: no failure in 200 cases, and tt calibrates to code 12.
   * - D2
     - Finite OTA bandwidth leaves the replica's charge short and raises the filter corner, both upward, with no budget line.
     - blocker
     - Predistort the unit resistor for the simulated OTA bandwidth (``sizing/filter.py``) and set R_rep from the transistor replica at tt.
     - ``corner_typical`` at tt, then the corner at slow_cold and fast_hot.
     - Met: 1.987 MHz at tt (code 12), 2.048 MHz at slow_cold and 1.971 MHz at fast_hot.
   * - D3
     - Two comparator pairs at 0.90 V and 0.30 V leave one pair with 47 mV of overdrive at slow_cold, so the trip follows the replica's common mode.
     - major
     - Resistive sums (outp + thr_n)/2 and (outn + thr_p)/2 into one pfet_01v8_lvt pair at VCM, with a switch-free pair of sums for each chop state.
     - ``benches/cmp.sp`` at slow_cold, and ``corner_mismatch`` at slow_cold.
     - Met: 0.50 mV of trip shift for 20 mV of common mode on the comparator deck at slow_cold (run by hand), and ``corner_mismatch`` holds at slow_cold.
   * - D4
     - Replica and thresholds at vref/2 and the filter at VDD/3 put the same OTA's tail in triode at slow_cold.
     - major
     - One VCM of 5/12 vref from the ladder is every CMFB reference and the centre of every tap.
     - ``stab`` prints each OTA's tail Vds - Vdsat (row ``tail_headroom``).
     - Met: 286 mV at slow_cold, the worst corner.
   * - D5
     - The replica OTA's offset reaches the comparator 1.5 times larger, 0.25% of corner per mV, with no budget line.
     - major
     - Two passes, the second with the replica input and the thresholds swapped, and the rounded mean.
     - ``corner_mismatch``, 8 samples at each corner; cal prints both passes' codes.
     - Met: the passes differ by up to 4 codes in the mismatch samples, and every sample lands between 1.969 and 2.052 MHz.
   * - D6
     - A strobe on the edge that starts the next reset loses half a code step within 50 ps.
     - major
     - Strobe on the falling edge in the middle of the hold cycle, register on the next rising edge.
     - cal prints the replica's drift between strobe and registering edge (row ``strobe_drift``, under 0.1 mV).
     - Met at tt (0.019 mV) and slow_cold (0.002 mV). At fast_hot the latch's kickback after its decision reads 0.106 mV, on the pending list.
   * - D7
     - An 8-cycle wait not tied to bias settling lets a wrong first bit through.
     - major
     - rst_n is released after the bias settles, and the logic waits 16 cycles after cal_en.
     - ``startup`` prints the replica OTA's settling in cycles (row ``replica_wake``).
     - Met: 4.0 to 7.2 cycles over the three corners.
   * - D8
     - The replica loads vref only while integrating, and its switch turns on late at slow_cold.
     - minor
     - A complementary steering pair sends R_rep's current into the virtual ground or joins the two R_rep ends, so vref sees one load in every phase.
     - cal at tt with the vref source at 1 kohm (row ``vref_source``), against the run at 100 ohm.
     - Met: code 12 and trip code 12.338 against 12.335, corner within 0.01%.
   * - D9
     - With the kit's MIM edge term and the resistor's tc2, res high, cap high at 85 C needs code 0.7 of the old bank.
     - minor
     - 28 fixed and 31 switched units of 125 fF, nominal code 12, spanning 0.700 to 1.475.
     - ``sizing/bank.py`` prints the code table from the kit's parameters.
     - Met: codes 1.8 to 27.6, with the unit's heads 2.0 to 27.1.
   * - R1
     - Slow_cold, fast supply ramp: every leapfrog output at VDD lifts the virtual grounds, the input pairs turn off and an ordinary CMFB cannot recover.
     - major
     - The CMFB's sense side sets the first-stage loads, so they turn off when the outputs are high, and the vcm side injects into the first-stage outputs to turn the second stage on.
     - ``startup`` starts every output at VDD and every virtual ground at 1.6 V (row ``latched_start``).
     - Met at every corner: no output latched.
   * - R2
     - The rounded mean of two rounded codes does not cancel a latch offset of up to half a step (RC = 1.245 gives passes 5 and 4, code 5, corner 2.6% low).
     - major
     - Two fractional bits in each pass with extra threshold taps, averaged and then rounded once. Not built.
     - Logic bench with offsets of a quarter and a half step (row ``logic_offset``).
     - Open: 286 of 800 cases off by more than half a step, on the pending list.
   * - R3
     - Calibrating with use_ext high puts code_ext on the replica's bank, every bit is kept, and done rises with code 31.
     - major
     - The banks follow the search until done, and code_ext applies only after done.
     - The logic bench gets this sequence when the external-code mode is added.
     - Not built: the logic has no external-code mode yet.

The resistor noise of the planned impedance level was about 90 uVrms, not 80. Integrator 1 now peaks at 0.56 of the output, which lifts the passband gain to +4.6 dB and brings the whole channel to 75 uVrms at tt.
