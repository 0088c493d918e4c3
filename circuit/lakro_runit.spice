* LAKRO resistor units

* One unit of 1023 ohm at tt, 27 C. Every resistor of the channel is built from
* this unit, so ratios hold over process and temperature including the heads.
* The length comes from sizing/filter.py with the 202 fF that the drawn core adds across
* each bank at code 12, so the channel lands at 2.0 MHz at code 12 with the drawn core.
.subckt lakro_runit a b vss
xr a b vss sky130_fd_pr__res_high_po w=2 l=5.064
.ends lakro_runit
