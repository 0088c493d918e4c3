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
xmn3a nm nm sn3a vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ gm/ID 8, L 4, fingers of the output lines
xmn3b nm nm sn3b vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmn3c nm nm sn3c vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmn3d nm nm sn3d vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmsn3a sn3a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same source drop as the output fingers
xmsn3b sn3b vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn3c sn3c vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn3d sn3d vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* filter OTA lines
* Four equal fingers a line, each on its own source switch, three of them off in GSM so the
* filter OTAs run at a quarter of their current there.
xmo1a ib1 nm so1a vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a finger of xmn3, so the narrow-width shift cancels
xmo1b ib1 nm so1b vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo1c ib1 nm so1c vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo1d ib1 nm so1d vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xms1a so1a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, so every finger sees the same drop
xms1b so1b gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in GSM; 2 mV at tt, the same in every finger
xms1c so1c gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1d so1d gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmo2a ib2 nm so2a vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo2b ib2 nm so2b vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo2c ib2 nm so2c vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo2d ib2 nm so2d vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xms2a so2a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2b so2b gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2c so2c gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2d so2d gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmo3a ib3 nm so3a vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo3b ib3 nm so3b vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo3c ib3 nm so3c vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo3d ib3 nm so3d vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xms3a so3a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3b so3b gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3c so3c gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms3d so3d gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmo4a ib4 nm so4a vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo4b ib4 nm so4b vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo4c ib4 nm so4c vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo4d ib4 nm so4d vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xms4a so4a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4b so4b gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4c so4c gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms4d so4d gsmb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica OTA line, switched by cal_en
xmo5a nr nm so5a vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1:1 with xmn3, full current in both modes
xmo5b nr nm so5b vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo5c nr nm so5c vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmo5d nr nm so5d vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xmso5a so5a vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the same source drop as the output fingers
xmso5b so5b vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmso5c so5c vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmso5d so5d vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
