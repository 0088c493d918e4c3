* LAKRO reference ladder

.subckt lakro_ladder vref vcm thh thl vss

* String under its load
* Every resistor is 1.41 um wide so the tap ratios hold over process and temperature. The middle
* carries only 6.5 uA because the replica (39.5 uA) and the comparator sums (4 uA) take the rest
* of the 50 uA between the taps.
xtop vref thh vss sky130_fd_pr__res_high_po w=1.41 l=33.04
xmiddle_h thh vcm vss sky130_fd_pr__res_high_po w=1.41 l=198.08
xmiddle_l vcm thl vss sky130_fd_pr__res_high_po w=1.41 l=198.08
xbottom thl vss vss sky130_fd_pr__res_high_po w=1.41 l=16.14

* Decoupling of vcm
xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends lakro_ladder
