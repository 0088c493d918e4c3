Design review
=============

The plan was reviewed against the specification before the design started, and a second reading added three cases (R1 to R3). A third reading of the plan as changed for the offset averaging, the external-code mode, the drawn core and the model added R4 to R10. The calibration as built with fractional trials was then read once more from scratch, against the specification and the changed plan, with hand calculation and a bit-level model of the search (F1 to F6). That reading left out the driver delays beyond stage counts, the sums' settling, the latch's kickback, the offsets of the replica OTA and the CMFB, the layout and the model. The sign-off as it landed was then measured for its cost and repeatability and read once more (S1 to S6). The plan beyond the specification (the GSM mode and the I/Q pair) was reviewed (G1 to G6), and the landing after the faster sign-off was read once more, for its circuits (C1 to C4) and for what its benches show (V1 to V5). Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. The status column says what the runs show now. Figures come from the ``.ci/run`` of revision f44a565 from a fresh clone, on the extracted layout of the integrator cores and the schematic of the other blocks, except where a row names another run.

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
     - The trip point sat half a code step on the large-capacitance side for the integer search. With fractional trials it sits at the target itself (R4).
     - Logic bench over RC from 0.72 to 1.35 (``logic.failures``), cal at tt.
     - Met: no failure in 207 cases with no offset (worst 0.50 step), and tt calibrates to code 12.
   * - D2
     - Finite OTA bandwidth leaves the replica's charge short and raises the filter corner, both upward, with no budget line.
     - blocker
     - Predistort the unit resistor for the simulated OTA bandwidth and the drawn core's capacitance (``sizing/filter.py``), and set R_rep from the replica's trip on the drawn core.
     - ``corner_typical`` at tt, then the corner at slow_cold and fast_hot.
     - Met: 1.987 MHz at tt (code 12), 1.998 MHz at slow_cold and 1.972 MHz at fast_hot.
   * - D3
     - Two comparator pairs at 0.90 V and 0.30 V leave one pair with 47 mV of overdrive at slow_cold, so the trip follows the replica's common mode.
     - major
     - Resistive sums (outp + thr_n)/2 and (outn + thr_p)/2 into one pfet_01v8_lvt pair at VCM, with a switch-free pair of sums for each chop state.
     - ``benches/cmp.sp`` in the crossed-corner run, and ``corner_mismatch`` at slow_cold.
     - Met: 0.41 to 0.43 mV of trip shift for 20 mV of common mode at every crossing (``make crossed``, revision 015fe1e), and ``corner_mismatch`` holds at slow_cold.
   * - D4
     - Replica and thresholds at vref/2 and the filter at VDD/3 put the same OTA's tail in triode at slow_cold.
     - major
     - One VCM of 5/12 vref from the ladder is every CMFB reference and the centre of every tap.
     - ``stab`` prints each OTA's tail Vds - Vdsat (row ``tail_headroom``).
     - Met: 287 mV at slow_cold, the worst corner, and 233 mV at sf_cold_lv, the worst crossing.
   * - D5
     - The replica OTA's offset reaches the comparator 1.5 times larger, 0.25% of corner per mV, with no budget line.
     - major
     - Two passes, the second with the replica input, the thresholds and the plate steps swapped, and the mean of their results.
     - ``corner_mismatch``, 8 samples at each corner, cal prints both passes' results.
     - Met: every sample lands between 1.968 and 2.002 MHz (revision 7262835), and up to 2.057 and 2.061 MHz in the runs of a0c5c9c and b56a4ae (F1).
   * - D6
     - A strobe on the edge that starts the next reset loses half a code step within 50 ps.
     - major
     - Strobe on the falling edge in the middle of the hold cycle, register on the next rising edge.
     - cal prints the replica's drift between strobe and registering edge (row ``strobe_drift``, under 0.1 mV).
     - Met: 0.003 mV at tt, 0.002 mV at slow_cold and 0.016 mV at fast_hot, after the latch's gates were sampled and its tail delayed (the kickback read 0.106 mV at fast_hot before).
   * - D7
     - An 8-cycle wait not tied to bias settling lets a wrong first bit through.
     - major
     - rst_n is released after the bias settles, and the logic waits 16 cycles after cal_en.
     - ``startup`` prints the replica OTA's settling in cycles (row ``replica_wake``).
     - Met: 4.5 to 5.1 cycles over the three corners.
   * - D8
     - The replica loads vref only while integrating, and its switch turns on late at slow_cold.
     - minor
     - A complementary steering pair sends R_rep's current into the virtual ground or joins the two R_rep ends, so vref sees one load in every phase.
     - cal at tt with the vref source at 1 kohm (row ``vref_source``), against the run at 100 ohm.
     - Met: code 12 at 1 kohm, as at 100 ohm.
   * - D9
     - With the kit's MIM edge term and the resistor's tc2, res high, cap high at 85 C needs code 0.7 of the old bank.
     - minor
     - 28 fixed and 31 switched units of 125 fF, nominal code 12, spanning 0.700 to 1.475.
     - ``sizing/bank.py`` prints the code table from the kit's parameters, and the crossed corners reach both ends.
     - Met: the crossings need codes from 1.98 (ff_rc_high) to 26.7 (ss_rc_low) on the drawn core (revision a873ed8).
   * - R1
     - Slow_cold, fast supply ramp: every leapfrog output at VDD lifts the virtual grounds, the input pairs turn off and an ordinary CMFB cannot recover.
     - major
     - The CMFB's sense side sets the first-stage loads, so they turn off when the outputs are high, and the vcm side injects into the first-stage outputs to turn the second stage on.
     - ``startup`` starts every output at VDD and every virtual ground at 1.6 V (row ``latched_start``).
     - Met at every corner and every crossing: no output latched.
   * - R2
     - The rounded mean of two rounded codes does not cancel a latch offset of up to half a step (RC = 1.245 gives passes 5 and 4, code 5, corner 2.6% low).
     - major
     - Two fractional trials in each pass, the sum of both 7-bit results rounded once (R4).
     - Logic bench with offsets of a quarter and a half step (row ``logic_offset``).
     - Open: 2 of 808 cases off by more than half a step (286 of 800 with the integer search), the two cases of F2, with a rounding of 5/8 and of 4/8 alike. On the pending list.
   * - R3
     - Calibrating with use_ext high puts code_ext on the replica's bank, every bit is kept, and done rises with code 31.
     - major
     - The banks follow the search until done, and code_ext applies only after done.
     - Logic bench: a calibration with use_ext held high from reset, use_ext toggled after done, a reset in mid-search and a second calibration after done (row ``logic_bench``), and a planted fault that lets code_ext reach the banks during the search.
     - Met: no failed check, and the planted fault fails 7 checks.
   * - R4
     - Fractional trials added to a trip that still sits half a step above the target round twice (fast_hot, needed 24.3, gives code 25 and 1.3% low).
     - major
     - The trip sits at the target, and code = min((S + 4) >> 3, 31) with S the sum of both passes' results 4n + f (first built with S + 5, see F1). R_rep was then set on the drawn core to balance the trip error of slow_cold and fast_hot (7 units).
     - Logic bench over RC 0.72 to 1.35 with the input pair's 3 sigma offset (13.3 mV) of both signs, cal at every corner.
     - Met at the corners: trip minus ideal code +0.20 (tt), -0.27 (slow_cold) and +0.65 (fast_hot) step, codes 12, 4 and 24 (revision 7262835). The bench's worst case is in F1.
   * - R5
     - A fractional shift taken at code 12 is 0.71 of its size at code 0 and 1.47 at code 31, and at code 28 fraction 00 never occurs.
     - minor
     - The shift is made by charge: one bank unit on each side of the replica has its plate B stepped between ladder taps, and its charge spreads over the 28 + n + 1 units of the trial code, so the shift follows the code exactly. At code 31 the trials test code 31 with the threshold raised by the complement.
     - Logic bench with needed codes 1, 2, 28 and 29, and cal's ``plate_shift`` row on the circuit's plate step.
     - Met: worst 0.50 step with no offset over the bench, and the plate step within 5.6% of its size at every corner and sample (revision 84dd2aa, read against the whole-code trial of the same code since S2; up to 17.6% as read before).
   * - R6
     - The extracted core has no port inside either loop, and the tail's Vds - Vdsat names a schematic device.
     - major
     - The output stage's drains come out as ports drvp and drvn apart from voutp and voutn, in layout and schematic alike. The benches find the tail by its drain net.
     - ``stab`` and the core bench on the extracted core at every corner.
     - Met: both stability rows and ``tail_headroom`` run on the extracted cores (least differential margin 56.2 deg, common mode 59.8 deg), and the core bench gives 51.6 deg at fast_hot deg.
   * - R7
     - a3 fitted to the OTA's open-loop DC transfer makes the model's IIP3 about 22 dB low.
     - major
     - a3 from the first stage alone with its outputs held, swept +-50 mV.
     - ``make iip3`` compares the model's IIP3 with a transistor two-tone at tt, same tones, amplitude and code.
     - Met: a3 of the first stage alone is -10 V^-2 at tt. The model gives 56.4 dBV and the transistors 53.5 dBV, 2.9 dB apart.
   * - R8
     - Extraction makes every finger a device, 4 to 5 times the CPU of a cal run, so CI could reach 25 to 50 min.
     - minor
     - ``layout/extract_merged.py`` merges parallel fingers of Magic's extraction (429 devices become 52) and keeps every capacitance.
     - CI's wall time, recorded in the README. Extracted cal and hd3 at slow_cold timed alone first (5.5 and 5.8 min).
     - Open: the merged extraction is in use, and the whole ``.ci/run`` of revision 7f5fa64 took 44.0 minutes on 8 cores (36.7 to 45.1 minutes in three other runs of the same benches) with the model, drift, flow, plate and latch memory benches and four planted faults (58 minutes at 84dd2aa, 70.5 minutes at 6294c60, 51 minutes at fea4e7d), inside the 120-minute limit and still over the 30-minute aim (S3).
   * - R9
     - The channel benches include ``lakro_intcore.spice`` beside the extracted netlist, ngspice keeps the first definition, and a change of order would simulate the schematic under a figure that claims the layout.
     - minor
     - The benches include only the levels that the netlist does not define, and treat a redefinition warning as an error.
     - Every channel bench, and the row ``drawn_core``, which holds the extracted capacitance on integrator 1's virtual ground.
     - Met: 234.7 fF at every corner. The tests cover the level selection and the warning.
   * - R10
     - The replica decided with one output at 0.14 V at fast_hot, its output NMOS near the edge of saturation, which moves the replica's gain error with the corner.
     - major
     - The tap pair is 0.50 V apart, so the decision lies inside the filter's swing.
     - cal prints the replica's lowest output at the strobes and the output NMOS's Vds - Vdsat at the fractional trials.
     - Met: lowest output 0.20 V, Vds - Vdsat at least 79 mV over the three corners. The replica and the filter still drift apart by about 0.9 step from slow_cold to fast_hot.
   * - F1
     - At needed code 1.10 with a +3 sigma latch offset the chopped pass would read below zero and stops at result 0, so the code is 2, 0.90 step off (3.0% low). Needed codes below 28 e = 1.49 are affected, which lie outside RC 1.35.
     - major
     - The rounding of the sum is half a step, with nothing added for each pass's truncation, so code = min((S + 4) >> 3, 31). A pass stopped at result 0 reads the mean high, and so does the offset's bias b, which the dropped eighth offsets. When the passes agree S is even and the code is the same as with S + 5. A negative fraction would need more trials than the 64-cycle limit leaves.
     - Logic bench with needed codes 1.0, 1.10 and 1.25 (row ``logic_worst_step``).
     - Met: code 1 at needed 1.10, and the bench's worst case is 0.62 step (0.90 with S + 5). On the transistors one slow_cold mismatch sample took code 3 (2.057 MHz, +2.9%) in the run of a0c5c9c, because its sum was 3 modulo 8 and the replica reads low there, code 4 in the run of 7262835, and code 3 again in the run of b56a4ae, where a second slow_cold sample took code 3 too (2.061 MHz, +3.1%).
   * - F2
     - The mean of the two passes sits e^2 (28 + N) / (1 - e^2) above the needed code, because each pass quantizes before the mean. At needed 2.4922 with a half-step offset the code is 3, 0.508 step off, so the half-step bound of ``logic_offset`` fails near every half code.
     - minor
     - None: any nonzero offset leaves a positive bias and fails some needed code within it of a half code. The bound reached with the measured offsets is derived below.
     - Logic bench with needed code 2.4922 (row ``logic_offset``).
     - Open: 2 of 808 cases, 0.508 step, with a rounding of 5/8 and of 4/8 alike. The row carries the records of its three attempts as ``out_of_reach`` and stays on the pending list, printed as unmet with its best figure.
   * - F3
     - The corner budget's lines add to 5.2%, over the specification's 5%. Rounding, offset bias, bandwidth, window and reset lines follow the corner and add linearly (4.7%), and with the random lines the total is 5.3%.
     - minor
     - The corner rows rest on simulation over the corners, the mismatch samples and the crossings, with the margin measured there.
     - ``corner``, ``corner_mismatch`` and the crossed-corner calibration.
     - Met in simulation: from 1.968 to 2.002 MHz over the corners and samples (-1.6% to +0.1%, revision 7262835; up to +2.9% at a0c5c9c and +3.1% at b56a4ae), and 1.981 to 2.021 MHz over the crossings (revision a873ed8).
   * - F4
     - Pass 1 decides on one pair of resistive sums and pass 2 on the other, so their ratio errors are not cancelled by the chop: about 0.20% of RC at 3 sigma, with no budget line.
     - minor
     - None yet. Doubling the sums' area would bring it to 0.14%.
     - The comparator deck prints the trip in both chop states and half their difference (``sums_residual_pct``), run at tt over 8 mismatch samples with ``signoff sim benches/crossed.toml cmp --corner tt --samples 8``, outside CI.
     - Run on revision a0c5c9c with the deck's residual lines added: between -0.102% and +0.087% of RC over the 8 samples, rms 0.067%, so about 0.20% at 3 sigma as estimated. It stays in the corner's margin (F3) and has no row. In one sample the deck's later decision-time check did not see dec rise with 1 mV over the trip, see the pending list.
   * - F5
     - The plate selects passed two inverters and the steering pair four stages into 0.26 pF, so plate B moved before R_rep left the virtual ground, against the logic's stated order (the first select crossed 179 to 308 ps before the steering pair's last crossing on the drivers deck).
     - minor
     - Four inverters ahead of each select, two of them with 0.5 um gates, delay plate B behind the steering pair at every corner.
     - The drivers deck prints the time from the steering pair's last crossing to the first select crossing (row ``driver_plate_order``, at least 50 ps).
     - Met: 107 ps at the least, at fast_hot.
   * - F6
     - No circuit bench checked the size or sign of the plate step. A reversed plate bus turns rounding into truncation, up to a whole step off, and tt could still land on code 12.
     - minor
     - cal checks that each fractional trial tries code n + 1 (31 at the top) and measures the replica's jump at each plate step against (k - 3)/4 of the threshold over 28 + code.
     - Row ``plate_shift``, and a planted fault that swaps two taps of one plate mux, caught since S4 by the plate bench's row ``plate_step``.
     - Met: at most 5.6% at every corner and sample in the run of revision 84dd2aa, with the step read as in S2 (up to 17.6% as read before, in the run of a0c5c9c). The planted fault is caught by ``plate_step`` at 99.9%.
   * - S1
     - Two builds of one commit gave different calibration figures: plate_shift read 7.18% and 9.05% at slow_cold, and across CI runs slow_cold sample 4 (needed code 3.89) took code 3 three times and code 4 once. Magic writes the core's capacitors in an order that changes from build to build, and ngspice's rounding follows the order of the elements.
     - major
     - ``layout/extract_merged.py`` writes the merged devices and the capacitors in one sorted order and names the capacitors in that order.
     - A test extracts the core twice and compares the two merged netlists byte for byte.
     - Met: the two extractions are identical.
   * - S2
     - One build's figures moved with the time grid. The logic took its clock and reset through a bridge that reads an analog edge only at the next time point, so each logic edge moved by up to 38 ps with the grid and each integration by up to 63 ps. Between a 200 ps and a 100 ps step cap the trip code moved by 0.035 step and the plate step by 7.3 points of percent at the three corners (revision a6e1d8a).
     - major
     - The logic takes clock and reset as events, and the plate step of a fractional trial is read against the whole-code trial of the same code, away from the edges.
     - The grid-spread tables in the README.
     - Met: on the present transient a 500 ps or 1 ns cap moves the trip code by at most 0.0002 step and the plate step by 0.2 points of percent against the 200 ps cap.
   * - S3
     - The whole ``.ci/run`` took 61 to 75 minutes on 8 cores against the 30-minute aim. The 30 calibration transients took about 80% of the CPU, each 28,500 time points, the benches ran two ngspice processes beside signoff's own, the crossed-corner configuration ran alone on one or two cores before the channel's, and the tap-swap fault reran three whole calibrations.
     - major
     - The calibration transient ends at its power window, saves only what its measures read and is solved by KLU, and its edges are breakpoints of the logic. Every bench runs its decks one at a time, the channel's configuration runs on every core with the small configurations on one more process beside it, and the fault is aimed at a short plate-step bench (S4) whose levels last only as long as the replica needs to settle. The latch memory deck brackets each trip to 0.029 mV in place of 0.008 mV.
     - The wall time of the whole ``.ci/run`` and the table of bench times in the README, and the table of every calibration figure before and after each change.
     - Met for the 45-minute budget in the last run: the whole ``.ci/run`` of revision 7f5fa64 took 44.0 minutes on 8 cores, with its spec check in 36.1 minutes and its faults in 6.3 minutes. The same benches took 36.7 minutes at 22c14b5, 40.3 minutes in the CI machine's run of 7f5fa64 and 45.1 minutes at 0033c07, 6 s over the budget, with every figure the same, so identical runs differ by up to a fifth and the budget has little margin. The 30-minute aim is not reached (58 minutes at 84dd2aa, 70.5 minutes at 6294c60). One slow_cold calibration has 22,605 time points against 28,609 and takes about half the time. Every calibration figure before and after each change is tabled in the README, with the step caps and truncation tolerance that were tried and not taken.
   * - S4
     - The tap-swap fault needed three whole calibrations, because only the calibration transient read the plate step.
     - minor
     - A plate bench holds the replica with R_rep steered away and steps plate B through every input at codes 0, 12 and 31, against (k - 3)/4 of the threshold over 28 + code. The drawn core's capacitance across each bank takes about 4% of the step (5% with the capacitors low).
     - Row ``plate_step`` (at most 8%), and the fault ``swapped_plate_taps`` moved onto it.
     - Met: 4.6%, 4.0% and 5.4% at tt, slow_cold and fast_hot (``.ci/run`` of revision 22c14b5, with levels of 20 ns, the same to 0.02 points of percent as with the 30 ns levels of 84dd2aa), and 99.9% at every corner with the fault planted.
   * - S5
     - The comparator's trip moved with its previous decision. After a strobe that left dec high the trip moved 0.65 mV at tt (0.05 code step). outp and outn rise together to about 0.9 V before they split, where the output inverters switch, and the NAND latch behind them loads them according to the decision it holds, which kicks back into the regenerating nodes. A failure in the comparator deck's sample 2 at tt that was first read as memory came from the deck itself, whose bisection window of +-20 mV did not reach that sample's trip.
     - minor
     - Three inverters a side between the latch and the NAND latch. The comparator deck's window is +-64 mV and it stops with an error when a trip lands at an edge.
     - ``latch_memory`` deck at every corner (row ``cmp_memory``, at most 0.5 mV).
     - Met: 0.029 mV at every corner, the widest shift that the deck's bisection allows, in the ``.ci/run`` of revision 22c14b5 (0.008 mV with the finer bisection in the run of 84dd2aa, and 0.65 mV at tt before the change, revision 8bd2ab8).
   * - S6
     - The datasheet's comparator offset (13.3 mV) and OTA noise (6.4 nV/rtHz, 140 kHz) came from earlier revisions.
     - minor
     - Both were run again on the present circuits by hand.
     - ``signoff sim benches/crossed.toml cmp --corner tt --samples N`` and ``signoff sim benches/crossed.toml ota_noise --corner tt --samples 0``.
     - Run by hand. OTA: 6.39 nV/rtHz white and a 1/f corner of 161 kHz on the drawn core's extraction (revision 9296d5b). Latch: 21.7 mV at 3 sigma over 16 samples with the three-stage inverters (revision 6ca8b4b), against 21.8 mV with one stage (revision 5f5c92a). Open: both miss their design targets, and the logic bench still takes the offset as 13.3 mV (pending item ``offset_premise``).

   * - G1
     - Every GSM resistor twenty times longer makes each an RC line of its own: integrator 4's damping resistor of 1,470 units would lag about 20 deg at 100 kHz against 1 deg at 2 MHz in WCDMA, and the GSM corner would land far outside its 5%.
     - blocker
     - The factor of twenty is split. The pole resistor and the three resistors into integrator 1 grow twenty times, the resistors into integrators 2 to 4 five times (378 units at most), and integrators 2 to 4 gain three more banks of the same code through a mode switch. ``sizing/filter.py`` models every string as an RC line in both modes and trims the GSM strings in half units.
     - ``corner_gsm`` at every corner, ``corner_gsm_mismatch`` with 8 samples at each, ``corner_gsm_rscale``; cal prints the GSM passband peaking.
     - Open: the GSM signal path is not in the channel. Its first cut gave 99.9 kHz at code 12 at tt with the OTAs at full current, 0.003 dB of peaking and 60.5 dB at 400 kHz (scratch .ac), and its keepers failed the calibration at slow_cold and fast_hot (design failures); it is kept in the history (pending items ``gsm_signal_path`` and ``gsm_rows``).
   * - G2
     - At a quarter of the current the output stage's 1/gm rises above the nulling resistor, and the Miller zero moves into the right half plane, for a loss of 15 to 22 deg.
     - major
     - A second nulling segment of 1062 ohm in every OTA, bridged in WCDMA by an nfet_01v8_lvt switch, and the first segment lengthened to 607 ohm. The mode is a port of the drawn core, drawn with the same matching and checked in Magic and netgen.
     - ``stab`` in both modes at codes 0 and 31 (rows ``phase_margin_ota_gsm`` and ``phase_margin_cmfb_gsm``), and the drawn core's own bench in both modes on the bias block.
     - Met on the drawn core alone: at least 56.9 deg in both modes at every corner, with the GSM network of integrator 4 from the architecture's counts (``signoff run signoff/intcore.toml``, revision 6ad13db); without the second segment the GSM margin falls to 43.1 deg at fast_hot. The channel's GSM loops wait for the GSM signal path.
   * - G3
     - The I/Q gain match rests on the ratio of the few units in Rp and Rin1, so with single units about one pair in seven misses 0.1 dB.
     - major
     - Rp and Rin1 in groups of four units, with the matched I/Q pair.
     - The pair's gain match with 8 samples at every corner.
     - Open: the I/Q pair is not built.
   * - G4
     - The GSM mode adds runs to a sign-off that was already over its 60-minute budget, and a GSM tone deck copied from the WCDMA one (5 ns step cap over 280 us) would cost about 20 CPU minutes a corner.
     - major
     - The GSM response, noise and power come from the deck that already follows each calibration, and the GSM tone from the same calibration as the WCDMA tone, with its step limit set by its own tone (400 points a period).
     - The wall time of the whole ``.ci/run``, recorded in the README.
     - Open: the whole ``.ci/run`` of revision 42fda15 took 64.7 minutes on 8 cores, over the 60-minute budget, without the GSM strings in the channel. Its runs add up to 476 minutes, and the GSM loops doubled the stability bench (21.5 minutes at ss_rc_low).
   * - G5
     - In WCDMA each shorted GSM segment's substrate capacitance sits on its integrator's virtual ground and lifts the corner through the OTA's finite bandwidth, which the replica does not see.
     - minor
     - The segments' capacitance, the switches' on-resistance (1.20% of each resistor, the replica's own fraction) and the added banks' plates are in the sizing script's trim; the unit is 4.960 um long and R_rep 7 1/12 units, so the channel sits at 2.0 MHz at code 12 with the switches in place.
     - Every WCDMA row at every corner and sample with the mode switches in place.
     - Open with the GSM signal path. Its first cut needed R_rep of 7 1/12 units and a unit of 4.960 um to keep code 12 at 2.0 MHz.
   * - G6
     - The GSM strings add about 2,400 units a channel, each two resistors, two capacitors and a node, to every deck in both modes.
     - minor
     - Counted in the sign-off time. One slow_cold calibration was timed before and after the strings went in.
     - The wall time of the whole ``.ci/run``.
     - Measured on the first cut of the GSM signal path: one slow_cold calibration's transient took 542.7 s against 358.8 s, with 22,800 against 22,863 time points (``signoff sim signoff/lakro.toml cal --corner slow_cold --samples 0 -j 1``, beside other simulations). Not in the channel yet.
   * - C1
     - The latch's 3 sigma offset is 21.7 mV against the 5 mV target, so the two passes' results split by up to 8 code steps at fast_hot and the bias of their mean reaches 0.39 step at code 24.
     - major
     - Size the latch for the offset (aim 8 mV at 3 sigma).
     - The comparator deck's offset over 16 samples at tt.
     - Open: the latch is not resized, 21.7 mV (revision 6ca8b4b, pending item ``comparator_offset``).
   * - C2
     - The OTA's 1/f corner is 161 kHz against 30 kHz, from the first-stage loads at L = 1 um.
     - minor
     - Loads at L = 3 um at the same gm/ID, with the next redraw.
     - ``ota_noise`` on the drawn core, and the channel's noise rows.
     - Open: the core was redrawn for the mode without longer loads, 6.39 nV/rtHz and 161 kHz (revision 9296d5b, pending item ``ota_noise``).
   * - C3
     - The calibrated trip sits below the ideal code at slow_cold and above it at fast_hot, about 0.9 step apart, so a slow_cold part near a half step lands close to 3% off.
     - minor
     - Split the drift by trials, then fix its largest part.
     - The trip minus the ideal code at the three corners, and the trials in the tracking document.
     - Open: the trip sits -0.27 step from the ideal code at slow_cold and +0.63 at fast_hot (run of 7f5fa64). The OTA's unity frequency doubled, the replica's series switches four times wider and the pole's fixed capacitance matched each moved the drift by at most 0.05 step, and the filter's corner, not the replica, departs most from R C (tracking document). The OTA's DC gain is the next candidate.
   * - C4
     - The README's results and the datasheet's characteristics came from two runs three revisions apart, and half of the README was the history of the sign-off time.
     - minor
     - Both tables are written from one run's folders (``doc/results.py`` and ``doc/characteristics.py``), the README is a user guide, and the history has a document of its own.
     - The run named by both tables.
     - Met: the README's results and the datasheet's characteristics both come from the ``.ci/run`` of revision 42fda15, and ``make iip3`` on a fresh clone of the same revision.
   * - V1
     - The resistor-scale runs scaled only the body's sheet resistance, so "0.8 and 1.2" were 0.831 and 1.169 of each unit.
     - major
     - Body and head scale together, and the bench measures one unit and stops beyond 0.5%.
     - ``corner_rscale`` at tt, with ``rscale_measured`` printed.
     - Met: codes 22 and 5, 1.983 and 2.020 MHz at tt, with one unit scaled by 0.8000 and 1.2000 (``.ci/run`` of revision 42fda15).
   * - V2
     - The drawn core's own bench sank an ideal 10 uA at every corner, while the bias block gives 6.87 to 13.78 uA.
     - major
     - The core bench takes integrator 4's line of the bias block, in both modes.
     - ``core_phase_margin`` at every corner.
     - Met: 56.88 deg at fast_hot (code 31, gsm low), 57.75 deg in GSM, 60.95 and 59.95 deg at tt and 63.63 and 61.25 deg at slow_cold, on 14.19, 10.03 and 6.88 uA from the bias block's line (``signoff run signoff/intcore.toml``, revision 6ad13db).
   * - V3
     - The stability bench held code 12 and returned the output's common mode to an ideal 0.5 V.
     - minor
     - Codes 0 and 31 on the channel's own load (50 kohm differential, 1 pF a side).
     - ``phase_margin_ota`` and ``phase_margin_cmfb`` at the code ends, every corner.
     - Met: the least margins are 64.6, 72.6 and 58.8 deg (differential) and 63.0, 65.9 and 62.0 deg (common mode) at tt, slow_cold and fast_hot, at the code ends on the channel's own load (``.ci/run`` of revision 42fda15).
   * - V4
     - R10 was closed on the nominal runs, but fast_hot sample 1 decides with 42.8 mV of headroom on the replica's output NMOS.
     - minor
     - None: on that sample's static transfer the headroom's own error moves the code by about 0.01 step (revision 2d595f2). A row holds the headroom at 30 mV, where that error reaches 0.05 step.
     - Row ``replica_headroom`` over every corner and sample.
     - Met: the least headroom over the corners and samples is 45.9 mV at fast_hot (``.ci/run`` of revision 42fda15), over the row's 30 mV.
   * - V5
     - The input pole's grounded banks put the metal3 plate of up to 708 units a side, about 0.8 pF that no deck held, on the pole node.
     - minor
     - The pole bank (``lakro_polebank``) turns its plates to the ground side, and the deck carries 1.2 fF a unit on the node where each plate now sits. Only the off units still load the pole (about 0.27 pF at code 12), which the trim takes in.
     - The corner after calibration with the plate capacitance in the deck.
     - Open: the pole bank with its plates on the ground side came with the GSM signal path and is not in the channel (pending item ``pole_plate``).

The resistor noise of the planned impedance level was about 90 uVrms, not 80. Integrator 1 now peaks at 0.56 of the output, which lifts the passband gain to +4.6 dB and brings the whole channel to 73.8 uVrms at tt.

Bound of the search with latch offsets
--------------------------------------

The latch pair's 3 sigma offset is 13.3 mV. The sums halve the residue, so it moves the threshold by twice that, a relative error e = 5.33% of the 0.50 V threshold. A pass then decides as if the needed code N were M = (28 + N) / (1 -+ e) - 28, and returns q = floor(4 M). The fractional edges scale by 1 / (1 -+ e), which moves them by at most 3 e / (8 (1 - e)) = 0.021 step. The sum of both passes is 8 (N + b) - x with x between 0 and 2 and b = e^2 (28 + N) / (1 - e^2), the bias of the mean. The code floor((S + 5) / 8) of the first build lies within 5/8 + 0.021 + b of N, 0.81 step at N = 29, the bound of ``logic_worst_step``. The code floor((S + 4) / 8) lies between N + b - 3/4 and N + b + 1/2, so within 3/4 + 0.021 = 0.77 step for b up to 1/8 and 1/2 + b + 0.021 above, 0.68 step at N = 29. Below 28 e = 1.49 the chopped pass stops at result 0 and the bound no longer holds, and the logic bench's cases there land within 0.25 step (F1). The half step of ``logic_offset`` cannot be reached with any nonzero offset, because b > 0 (F2).
