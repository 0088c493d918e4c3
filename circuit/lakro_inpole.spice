* LAKRO input pole

.subckt lakro_inpole inp inn polep polen d0 d1 d2 d3 d4 gsm gsmb vdd vss

* Pole resistor, 2.5 units plus the 100 ohm driver
xrpp1 inp rpp vss lakro_r2
xrpp2 rpp polep vss lakro_rhalf
xrpn1 inn rpn vss lakro_r2
xrpn2 rpn polen vss lakro_rhalf

* Grounded banks, twelve of each unit, so the switches sit at 0 V
xbankp polep vss d0 d1 d2 d3 d4 vss lakro_capbank mult=12
xbankn polen vss d0 d1 d2 d3 d4 vss lakro_capbank mult=12

* Wire loads, about 300 um each
cwpolep polep vss 30f
cwpolen polen vss 30f
.ends lakro_inpole
