* LAKRO resistor units

* One unit of 1006 ohm at tt, 27 C. Every resistor of the channel is built from
* this unit, so ratios hold over process and temperature including the heads.
* The length comes from sizing/filter.py: with the 202 fF that the drawn core adds across each
* bank, the strings' own capacitance, the mode switches, the shorted GSM segments and the
* transistor channel's measured offset from that model, the channel lands at 2.0 MHz at code 12
* in WCDMA.
.subckt lakro_runit a b vss
xr a b vss sky130_fd_pr__res_high_po w=2 l=4.960
.ends lakro_runit
