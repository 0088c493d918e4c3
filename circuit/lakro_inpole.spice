* LAKRO input pole

.subckt lakro_inpole inp inn polep polen d0 d1 d2 d3 d4 gsm gsmb vdd vss

* Pole resistor, 2.5 units plus the 100 ohm driver, 53.5 units in GSM
xrpp1 inp rpp vss lakro_r2
xrpp2 rpp mpp vss lakro_rhalf
xrpn1 inn rpn vss lakro_r2
xrpn2 rpn mpn vss lakro_rhalf

* Its GSM segment, 51 units a side, shorted in WCDMA
* The pole has no virtual ground, so the closed switch carries the input signal: a transmission gate
* at 0.5% of Rs + Rp keeps its modulation out of HD3. Its PMOS is nearly off at 0.5 V and only
* helps an input common mode above vcm.
xmpp1 mpp mpp1 vss lakro_r32
xmpp2 mpp1 mpp2 vss lakro_r16
xmpp3 mpp2 mpp3 vss lakro_r2
xmpp4 mpp3 polep vss lakro_runit
xmpn1 mpn mpn1 vss lakro_r32
xmpn2 mpn1 mpn2 vss lakro_r16
xmpn3 mpn2 mpn3 vss lakro_r2
xmpn4 mpn3 polen vss lakro_runit
xswpp mpp gsmb polep vss sky130_fd_pr__nfet_01v8_lvt w=90.84 l=0.15 nf=11 ad=14.37 as=14.37 pd=102.6 ps=102.6 $ 13 ohm, 0.5% of Rs + Rp
xswppp mpp gsm polep vdd sky130_fd_pr__pfet_01v8_lvt w=90.84 l=0.35 nf=11 ad=14.37 as=14.37 pd=102.6 ps=102.6
xswpn mpn gsmb polen vss sky130_fd_pr__nfet_01v8_lvt w=90.84 l=0.15 nf=11 ad=14.37 as=14.37 pd=102.6 ps=102.6
xswpnp mpn gsm polen vdd sky130_fd_pr__pfet_01v8_lvt w=90.84 l=0.35 nf=11 ad=14.37 as=14.37 pd=102.6 ps=102.6

* Grounded banks, twelve of each unit, so the switches sit at 0 V
xbankp polep d0 d1 d2 d3 d4 vss lakro_polebank
xbankn polen d0 d1 d2 d3 d4 vss lakro_polebank

* Wire loads, about 300 um each
cwpolep polep vss 30f
cwpolen polen vss 30f
.ends lakro_inpole

* Pole bank, the capacitor bank with its metal3 plates turned to the ground side
.subckt lakro_polebank top d0 d1 d2 d3 d4 vss

* Unit cells
* The metal3 plate (c1) of a fixed unit sits on vss, and that of a switched unit on its switch,
* so the plates' substrate capacitance leaves the pole except through the units that are off.
* Each group passes its unit count as mult as well as m, as in the bank.
xf0 top vss sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=84 mult=84
xf1 top vss sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=84 mult=84
xf2 top vss sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=84 mult=84
xf3 top vss sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=84 mult=84
xc0 top n0 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=12 mult=12
xc1 top n1 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=24 mult=24
xc2 top n2 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=48 mult=48
xc3 top n3 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=96 mult=96
xc4 top n4 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=192 mult=192

* Plates of the switched groups, 1.2 fF a unit as the drawn bank extracts
cp0 n0 vss 14.4f
cp1 n1 vss 28.8f
cp2 n2 vss 57.6f
cp3 n3 vss 115.2f
cp4 n4 vss 230.4f

* Switches, W/L 5 a unit as in the bank
xs0 n0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 m=12
xs1 n1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=12
xs2 n2 d2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=12
xs3 n3 d3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=12
xs4 n4 d4 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 m=12
.ends lakro_polebank
