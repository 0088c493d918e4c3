* LAKRO resistor units

* One unit of 1061 ohm at tt, 27 C. Every resistor of the channel is built from
* this unit, so ratios hold over process and temperature including the heads.
.subckt lakro_runit a b vss
xr a b vss sky130_fd_pr__res_high_po w=2 l=5.3
.ends lakro_runit
