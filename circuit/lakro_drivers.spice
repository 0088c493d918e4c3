* LAKRO drivers

* complementary pair with aligned crossover
.subckt lakro_drivers_pair in out outb vdd vss drive=1 stage=1

* split into true and complement
xntg a vdd in vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pass gate delay matches xn0
xptg a vss in vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
xn0 ab in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P/N 2.6 balances rise and fall
xp0 ab in vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* first gain stage
xn1t b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1t b a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
xn1c bb ab vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1c bb ab vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* cross-coupled keepers pull the two rails to one crossover
xnk1t bb b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak against xn1t and xn1c
xpk1t bb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xnk1c b bb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpk1c b bb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78

* second gain stage
xn2t c b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={stage}
xp2t c b vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.88 as=1.88 pd=13.6 ps=13.6 m={stage}
xn2c cb bb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 m={stage}
xp2c cb bb vdd vdd sky130_fd_pr__pfet_01v8 w=6.5 l=0.15 nf=1 ad=1.88 as=1.88 pd=13.6 ps=13.6 m={stage}
xnk2t cb c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={stage}
xpk2t cb c vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m={stage}
xnk2c c cb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 m={stage}
xpk2c c cb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 m={stage}

* output stage
* drive and stage scale the last two stages for the heavier phase lines.
xn3t out cb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=13.2 ps=13.2 m={drive} $ about 100 ps edges into 80 fF
xp3t out cb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=3.48 as=3.48 pd=33.2 ps=33.2 m={drive}
xn3c outb c vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=13.2 ps=13.2 m={drive}
xp3c outb c vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=3.48 as=3.48 pd=33.2 ps=33.2 m={drive}

.ends lakro_drivers_pair

* Plate B mux select, true and complement
.subckt lakro_drivers_select in out outb vdd vss

* delay behind the steering pair, so plate B steps only after R_rep has left the virtual ground
xnd1 in1 in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd1 in1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.5 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
xnd2 in2 in1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 in2 in1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.5 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xnd3 in3 in2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 in3 in2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xnd4 ind in3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sharp edge into the select stage
xpd4 ind in3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78

* select stages
xn1 outb ind vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xp1 outb ind vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
xn2 out outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out outb vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=12.58 ps=12.58
.ends lakro_drivers_select

.subckt lakro_drivers l_rst l_int l_chop l_strobe l_calen l_c0 l_c1 l_c2 l_c3 l_c4
+ l_plate0 l_plate1 l_plate2 l_plate3 l_plate4 l_plate5 l_plate6
+ rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb d0 d1 d2 d3 d4
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate0b plate1b plate2b plate3b plate4b plate5b plate6b l_gsm gsm gsmb vdd vss

* phase lines
xrep_rst l_rst rep_rst rep_rstb vdd vss lakro_drivers_pair
xrep_int l_int rep_int rep_intb vdd vss lakro_drivers_pair drive=4 stage=2 $ wide steering switches, about 0.26 pF a line
xchop l_chop chop chopb vdd vss lakro_drivers_pair drive=7 stage=3 $ wide chop switches, about 0.5 pF a line
xstrobe l_strobe strobe strobeb vdd vss lakro_drivers_pair
xcal_en l_calen cal_en cal_enb vdd vss lakro_drivers_pair

* code lines
xnc0a c0b l_c0 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ P/N 3 because the slow PMOS sets the code edge
xpc0a c0b l_c0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xnc0b d0 c0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc0b d0 c0b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

xnc1a c1b l_c1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xpc1a c1b l_c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xnc1b d1 c1b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpc1b d1 c1b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.17 as=2.17 pd=15.6 ps=15.6

xnc2a c2b l_c2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xpc2a c2b l_c2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xnc2b d2 c2b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=9.16 ps=9.16
xpc2b d2 c2b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=2.61 as=2.61 pd=25.2 ps=25.2

xnc3a c3b l_c3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc3a c3b l_c3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc3b d3 c3b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.3 as=1.3 pd=13.2 ps=13.2
xpc3b d3 c3b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2 ad=3.92 as=3.92 pd=37.2 ps=37.2

xnc4a c4b l_c4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4a c4b l_c4 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xnc4b d4 c4b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=2.17 as=2.17 pd=26.3 ps=26.3
xpc4b d4 c4b vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4 ad=6.52 as=6.52 pd=74.3 ps=74.3

* plate B selects
xplate0 l_plate0 plate0 plate0b vdd vss lakro_drivers_select
xplate1 l_plate1 plate1 plate1b vdd vss lakro_drivers_select
xplate2 l_plate2 plate2 plate2b vdd vss lakro_drivers_select
xplate3 l_plate3 plate3 plate3b vdd vss lakro_drivers_select
xplate4 l_plate4 plate4 plate4b vdd vss lakro_drivers_select
xplate5 l_plate5 plate5 plate5b vdd vss lakro_drivers_select
xplate6 l_plate6 plate6 plate6b vdd vss lakro_drivers_select

* mode lines, static
xgsm l_gsm gsm gsmb vdd vss lakro_drivers_pair drive=2 $ mode switches of the bias and every core

.ends lakro_drivers
