* LAKRO bias

.subckt lakro_bias ib1 ib2 ib3 ib4 ibr cal_en cal_enb gsm gsmb vdd vss

* beta multiplier core
xmp1 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=4 nf=4 ad=9.57 as=9.57 pd=68.3 ps=68.3 $ gm/ID 8, L 4 for output resistance
xmp2 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=4 nf=4 ad=9.57 as=9.57 pd=68.3 ps=68.3 $ matches xmp1
xmn1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=11 l=2 nf=2 ad=3.19 as=3.19 pd=23.2 ps=23.2 $ gm/ID 15 at 10 uA
xmn2 pg ng src vss sky130_fd_pr__nfet_01v8 w=44 l=2 nf=8 ad=12.8 as=12.8 pd=92.6 ps=92.6 $ four times xmn1
xrb src vss vss sky130_fd_pr__res_high_po w=1.41 l=27.6 $ 6.5 kohm, 10 uA at tt

* start-up
xmsk su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper, well under 1 uA
xmsd su ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the keeper once ng is up
xmsi pg su ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks current into the core while su is high

* reference diode for the outputs
xmp3 nm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33 l=4 nf=4 ad=9.57 as=9.57 pd=68.3 ps=68.3 $ copy of xmp1
xmn3 nm nm vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ gm/ID 8, L 4 for matching

* filter OTA lines
xmo1 ib1 nm vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ 1:1 with xmn3
xmo2 ib2 nm vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ 1:1 with xmn3
xmo3 ib3 nm vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ 1:1 with xmn3
xmo4 ib4 nm vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ 1:1 with xmn3

* replica OTA line, switched by cal_en
xmo5 nr nm vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 ad=1.62 as=1.62 pd=11.8 ps=11.8 $ 1:1 with xmn3
xmsw ibr cal_en nr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 mV drop at 10 uA
xmpu ibr cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the replica diode off
xmdu vdd cal_enb nr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps xmo5 in saturation while off

* slew boost on the replica line
* The replica line starts from vdd and has to fall about 0.9 V across the OTA's mirror gates,
* which 10 uA alone takes well over the logic's 16-cycle wait to do. An extra sink runs until
* xmdt, a fifth of the OTA's ibias diode, carries more than the 1 uA trip current.
xmdt det ibr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA at the working level
xmdn det nm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 1 uA trip current
xmbp gb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 uA pull-up
xmbn gb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbo gb cal_enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ boost off while cal_en is low
xmbs ibr gb vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ some 50 uA at full gate drive

.ends lakro_bias
