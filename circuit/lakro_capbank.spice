* LAKRO capacitor bank

.subckt lakro_capbank top bot d0 d1 d2 d3 d4 vss mult=1

* Unit cells
* Every unit is one 7.76 um square of 125 fF. The metal3 bottom plate (c1, the second
* terminal in the kit and in Magic) goes to top, the driven output side, so its substrate
* capacitance never loads the virtual ground.
* Each instance passes its unit count as mult as well as m, which keeps the kit's
* mismatch sigma that of the whole group. The count goes through copies because an
* expression in mult on the same line would read the kit's own mult.
.param copies={mult}

* Fixed part, 28 units
xf0 bot top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={7*copies} mult={7*copies}
xf1 bot top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={7*copies} mult={7*copies}
xf2 bot top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={7*copies} mult={7*copies}
xf3 bot top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={7*copies} mult={7*copies}

* Switched groups of 1, 2, 4, 8 and 16 units
xc0 n0 top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={copies} mult={copies}
xc1 n1 top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={2*copies} mult={2*copies}
xc2 n2 top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={4*copies} mult={4*copies}
xc3 n3 top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={8*copies} mult={8*copies}
xc4 n4 top sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={16*copies} mult={16*copies}

* Switches at the virtual-ground side
* W/L is 5 a unit. The 16-unit switch is about 170 ohm at slow_cold with its source at
* 0.5 V, an RC near 0.4 ns.
xs0 bot d0 n0 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m={copies}
xs1 bot d1 n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m={copies}
xs2 bot d2 n2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={copies}
xs3 bot d3 n3 vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m={copies}
xs4 bot d4 n4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 m={copies}

.ends lakro_capbank
