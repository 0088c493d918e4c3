* LAKRO comparator

.subckt lakro_cmp repp repn thh thl chop chopb strobe strobeb dec vdd vss

* Resistive sums, one pair for each chop state
* The sums carry no switch, so their ratio does not follow a switch resistance that moves with
* the tap voltage. Each tap then sinks or sources (tap - replica common mode) / 75 kohm in every
* phase. At 75 kohm the sums settle to 0.4 mV of the replica ramp by the strobe.
xsum_ap_rep repp sum_ap vss sky130_fd_pr__res_high_po w=1.41 l=323.95
xsum_ap_thr thl sum_ap vss sky130_fd_pr__res_high_po w=1.41 l=323.95
xsum_an_rep repn sum_an vss sky130_fd_pr__res_high_po w=1.41 l=323.95
xsum_an_thr thh sum_an vss sky130_fd_pr__res_high_po w=1.41 l=323.95
xsum_bp_rep repp sum_bp vss sky130_fd_pr__res_high_po w=1.41 l=323.95
xsum_bp_thr thh sum_bp vss sky130_fd_pr__res_high_po w=1.41 l=323.95
xsum_bn_rep repn sum_bn vss sky130_fd_pr__res_high_po w=1.41 l=323.95
xsum_bn_thr thl sum_bn vss sky130_fd_pr__res_high_po w=1.41 l=323.95

* Chop select at the latch gates
xselect_ap_n sum_ap chopb selp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_ap_p sum_ap chop selp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_bp_n sum_bp chop selp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_bp_p sum_bp chopb selp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_an_n sum_an chopb seln vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_an_p sum_an chop seln vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_bn_n sum_bn chop seln vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselect_bn_p sum_bn chopb seln vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Sample switches at the latch gates
* They open as the strobe rises, before the delayed tail turns on, so the kick of the tail and of
* the regenerating nodes stays on the gates and never reaches the sums, the replica or the taps.
* A PMOS would be off at 0.5 V, so each is a lone NMOS.
xsample_p selp strobeb sp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsample_n seln strobeb sn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 50 um of metal 2 from the sums to the pair
cwsp sp vss 5f
cwsn sn vss 5f

* Tail delay, two inverters behind strobeb
xdelay1_n tail_delay strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdelay1_p tail_delay strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xdelay2_n tail_gate tail_delay vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelay2_p tail_gate tail_delay vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* StrongARM latch
xtail tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 12 um2 per side is the most gate load the sums settle in time. The kit gives 3 sigma of 13 mV here,
* and the chopped second pass cancels it to first order.
xpair_p xp sp tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpair_n xn sn tail vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcross_pp outp outn xp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_pn outn outp xn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcross_np outp outn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_nn outn outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset to ground while strobe is low
xreset_op outp strobeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_on outn strobeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_xp xp strobeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset_xn xn strobeb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output inverters, three a side
* outp and outn rise together to about 0.9 V before they split, which is where the first inverters
* switch. Two more stages keep the NAND latch, whose load on its inputs follows the decision it holds,
* from kicking back into the latch at that moment.
xset_n set_first outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p set_first outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear_n clear_first outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_p clear_first outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_buffer_n set set_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_buffer_p set set_first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear_buffer_n clear clear_first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_buffer_p clear clear_first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_last_n setb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_last_p setb set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclear_last_n clearb clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclear_last_p clearb clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND latch holding the decision
xq_p1 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_p2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_n1 q setb q_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq_n2 q_mid qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_p1 qb clearb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_p2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_n1 qb clearb qb_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqb_n2 qb_mid q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output buffer
xdec_n dec qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdec_p dec qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lakro_cmp
