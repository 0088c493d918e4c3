* LAKRO two-stage Miller OTA

.subckt lakro_ota inp inn drvp drvn outp outn vcm ibias gsm gsmb vdd vss

* Bias reference, 10 uA a PMOS unit
* The diode at ibias is the only reference, so the OTA is off when nothing is sunk there.
xmb ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gm/ID 9

* Input stage
xmt tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=280 l=1 nf=28 ad=40.6 as=43.5 pd=288.1 ps=308.7 $ 28 units
xm1p d1p inp tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=0.75 nf=32 ad=46.4 as=47.85 pd=329.3 ps=339.5 $ gm/ID 12.5, 240 um2 for 1/f noise
xm1n d1n inn tail tail sky130_fd_pr__pfet_01v8_lvt w=320 l=0.75 nf=32 ad=46.4 as=47.85 pd=329.3 ps=339.5
xm3p d1p nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=23.1 l=1 nf=15 ad=3.573 as=3.573 pd=29.28 ps=29.28 $ 4.1 times xmnb, pair plus half the injection, gm/ID 8
xm3n d1n nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=23.1 l=1 nf=15 ad=3.573 as=3.573 pd=29.28 ps=29.28

* Output stage
* Its drains leave as drvp and drvn, apart from the sensed outputs, so a loop probe can sit
* between them at the level above.
xm5p drvp d1p vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ gm/ID 14, Vdsat near 0.12 V
xm5n drvn d1n vss vss sky130_fd_pr__nfet_01v8_lvt w=72 l=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9
xm6p drvp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5 $ 25 units
xm6n drvn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=250 l=1 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5

* Miller compensation
* The second segment is shorted in WCDMA and in series at a quarter current in GSM, where
* 1/gm of xm5p rises near 790 ohm and the first segment alone would put the zero in the RHP.
xrzp d1p zmp vss sky130_fd_pr__res_high_po w=2 l=2.5 $ 607 ohm, 2.2/gm of xm5p at tt for the margin at fast_hot
xrzn d1n zmn vss sky130_fd_pr__res_high_po w=2 l=2.5
xrgp zmp zp vss sky130_fd_pr__res_high_po w=2 l=5.3 $ 1.67 kohm in all, 1.5/gm of xm5p at a quarter current at slow_cold
xrgn zmn zn vss sky130_fd_pr__res_high_po w=2 l=5.3
xsgp zmp gsmb zp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ at most 110 ohm at 1.62 V, a tenth of the segment
xsgn zmn gsmb zn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
xccp zp drvp sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ 1.2 pF
xccn zn drvn sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* Output common-mode sense
xrsp outp cms vss sky130_fd_pr__res_high_po w=0.5 l=76 $ 50 kohm, light on the output
xrsn outn cms vss sky130_fd_pr__res_high_po w=0.5 l=76
xcsp cms outp sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51 $ 150 fF, its zero near 21 MHz lifts the CM margin at ss with low res
xcsn cms outn sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51

* Common-mode feedback amplifier
* The sense side sets the first-stage loads and the vcm side injects straight into the
* first-stage outputs. With the outputs high at power-up the loads turn off and the
* injection lifts the output-stage gates, so the OTA recovers even with its input pair off.
xmct ctail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 8 units
xmcs nbias cms ctail ctail sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ gm/ID 7, high Vsg keeps it saturated at fast_hot
xmcp d1p vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of the vcm side
xmcn d1n vcm ctail ctail sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=1 nf=4 ad=0.812 as=1.218 pd=6.76 ps=10.14 $ L 1 puts the mirror pole well above the CM crossover

.ends lakro_ota
