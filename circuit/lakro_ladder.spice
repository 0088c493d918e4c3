* LAKRO reference ladder

.subckt lakro_ladder vref vcm thh thl plus1 plus2 plus3 minus1 minus2 minus3 vss

* String under its load
* Every resistor is 1.41 um wide so the tap ratios hold over process and temperature. The middle
* carries only 14 uA because the replica (33 uA) and the comparator sums (3 uA) take the rest of
* the 50 uA between the taps.
xtop vref thh vss sky130_fd_pr__res_high_po w=1.41 l=37.38
xbottom thl vss vss sky130_fd_pr__res_high_po w=1.41 l=20.47

* Middle in quarters, plate B levels at eighths of the threshold about vcm
* The quarter taps carry no DC load, only the charge of a plate step.
xupper4 thh plus3 vss sky130_fd_pr__res_high_po w=1.41 l=18.47
xupper3 plus3 plus2 vss sky130_fd_pr__res_high_po w=1.41 l=18.47
xupper2 plus2 plus1 vss sky130_fd_pr__res_high_po w=1.41 l=18.47
xupper1 plus1 vcm vss sky130_fd_pr__res_high_po w=1.41 l=18.47
xlower1 vcm minus1 vss sky130_fd_pr__res_high_po w=1.41 l=18.47
xlower2 minus1 minus2 vss sky130_fd_pr__res_high_po w=1.41 l=18.47
xlower3 minus2 minus3 vss sky130_fd_pr__res_high_po w=1.41 l=18.47
xlower4 minus3 thl vss sky130_fd_pr__res_high_po w=1.41 l=18.47

* Decoupling of vcm
xdecouple vcm vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

.ends lakro_ladder
