* LAKRO fourth-order leapfrog

.subckt lakro_leapfrog inp inn outp outn d0 d1 d2 d3 d4 vcm ib1 ib2 ib3 ib4 gsm gsmb vdd vss

* Integrators
xint1 vinp1 vinn1 voutp1 voutn1 voutp1 voutn1 d0 d1 d2 d3 d4 vcm ib1 gsm gsmb vdd vss lakro_intcore
xint2 vinp2 vinn2 voutp2 voutn2 voutp2 voutn2 d0 d1 d2 d3 d4 vcm ib2 gsm gsmb vdd vss lakro_intcore
xint3 vinp3 vinn3 voutp3 voutn3 voutp3 voutn3 d0 d1 d2 d3 d4 vcm ib3 gsm gsmb vdd vss lakro_intcore
xint4 vinp4 vinn4 outp outn outp outn d0 d1 d2 d3 d4 vcm ib4 gsm gsmb vdd vss lakro_intcore

* Resistors
* Unit counts come from sizing/filter.py: the WCDMA strings from the synthesis, the GSM strings
* twenty times those of integrator 1 and five times the others, trimmed together in half units.
* Each GSM segment sits at the virtual-ground end, so its closed switch sees no signal swing.

* Input from the pole, 2.5 units, 51.5 in GSM
xr1inp1 inp r1inp vss lakro_r2
xr1inp2 r1inp m1inp vss lakro_rhalf
xr1inn1 inn r1inn vss lakro_r2
xr1inn2 r1inn m1inn vss lakro_rhalf

* Its GSM segment, 49 units a side, shorted in WCDMA
xm1inp1 m1inp m1inp1 vss lakro_r32
xm1inp2 m1inp1 m1inp2 vss lakro_r16
xm1inp3 m1inp2 vinp1 vss lakro_runit
xm1inn1 m1inn m1inn1 vss lakro_r32
xm1inn2 m1inn1 m1inn2 vss lakro_r16
xm1inn3 m1inn2 vinn1 vss lakro_runit
xsw1inp m1inp gsmb vinp1 vss sky130_fd_pr__nfet_01v8_lvt w=39.43 l=0.15 nf=5 ad=6.861 as=6.861 pd=49.06 ps=49.06 $ 30 ohm, 1.20% of 2.5 units like the replica's switches of R_rep
xsw1inn m1inn gsmb vinn1 vss sky130_fd_pr__nfet_01v8_lvt w=39.43 l=0.15 nf=5 ad=6.861 as=6.861 pd=49.06 ps=49.06

* Damping of integrator 1, 7.5 units, 154 in GSM
xr11p1 voutn1 r11p1 vss lakro_r4
xr11p2 r11p1 r11p2 vss lakro_r2
xr11p3 r11p2 r11p3 vss lakro_runit
xr11p4 r11p3 m11p vss lakro_rhalf
xr11n1 voutp1 r11n1 vss lakro_r4
xr11n2 r11n1 r11n2 vss lakro_r2
xr11n3 r11n2 r11n3 vss lakro_runit
xr11n4 r11n3 m11n vss lakro_rhalf

* Its GSM segment, 146.5 units a side, shorted in WCDMA
xm11p1 m11p m11p1 vss lakro_r128
xm11p2 m11p1 m11p2 vss lakro_r16
xm11p3 m11p2 m11p3 vss lakro_r2
xm11p4 m11p3 vinp1 vss lakro_rhalf
xm11n1 m11n m11n1 vss lakro_r128
xm11n2 m11n1 m11n2 vss lakro_r16
xm11n3 m11n2 m11n3 vss lakro_r2
xm11n4 m11n3 vinn1 vss lakro_rhalf
xsw11p m11p gsmb vinp1 vss sky130_fd_pr__nfet_01v8_lvt w=13.14 l=0.15 nf=3 ad=2.54 as=2.54 pd=18.68 ps=18.68 $ 90 ohm, 1.20% of 7.5 units like the replica's switches of R_rep
xsw11n m11n gsmb vinn1 vss sky130_fd_pr__nfet_01v8_lvt w=13.14 l=0.15 nf=3 ad=2.54 as=2.54 pd=18.68 ps=18.68

* Integrator 2 back to 1, 10.5 units, 216 in GSM
xr12p1 voutn2 r12p1 vss lakro_r8
xr12p2 r12p1 r12p2 vss lakro_r2
xr12p3 r12p2 m12p vss lakro_rhalf
xr12n1 voutp2 r12n1 vss lakro_r8
xr12n2 r12n1 r12n2 vss lakro_r2
xr12n3 r12n2 m12n vss lakro_rhalf

* Its GSM segment, 205.5 units a side, shorted in WCDMA
xm12p1 m12p m12p1 vss lakro_r128
xm12p2 m12p1 m12p2 vss lakro_r64
xm12p3 m12p2 m12p3 vss lakro_r8
xm12p4 m12p3 m12p4 vss lakro_r4
xm12p5 m12p4 m12p5 vss lakro_runit
xm12p6 m12p5 vinp1 vss lakro_rhalf
xm12n1 m12n m12n1 vss lakro_r128
xm12n2 m12n1 m12n2 vss lakro_r64
xm12n3 m12n2 m12n3 vss lakro_r8
xm12n4 m12n3 m12n4 vss lakro_r4
xm12n5 m12n4 m12n5 vss lakro_runit
xm12n6 m12n5 vinn1 vss lakro_rhalf
xsw12p m12p gsmb vinp1 vss sky130_fd_pr__nfet_01v8_lvt w=9.39 l=0.15 nf=1 ad=2.723 as=2.723 pd=19.36 ps=19.36 $ 126 ohm, 1.20% of 10.5 units like the replica's switches of R_rep
xsw12n m12n gsmb vinn1 vss sky130_fd_pr__nfet_01v8_lvt w=9.39 l=0.15 nf=1 ad=2.723 as=2.723 pd=19.36 ps=19.36

* Integrator 1 to 2, 13 units, 67 in GSM
xr21p1 voutp1 r21p1 vss lakro_r8
xr21p2 r21p1 r21p2 vss lakro_r4
xr21p3 r21p2 m21p vss lakro_runit
xr21n1 voutn1 r21n1 vss lakro_r8
xr21n2 r21n1 r21n2 vss lakro_r4
xr21n3 r21n2 m21n vss lakro_runit

* Its GSM segment, 54 units a side, shorted in WCDMA
xm21p1 m21p m21p1 vss lakro_r32
xm21p2 m21p1 m21p2 vss lakro_r16
xm21p3 m21p2 m21p3 vss lakro_r4
xm21p4 m21p3 vinp2 vss lakro_r2
xm21n1 m21n m21n1 vss lakro_r32
xm21n2 m21n1 m21n2 vss lakro_r16
xm21n3 m21n2 m21n3 vss lakro_r4
xm21n4 m21n3 vinn2 vss lakro_r2
xsw21p m21p gsmb vinp2 vss sky130_fd_pr__nfet_01v8_lvt w=7.58 l=0.15 nf=1 ad=2.198 as=2.198 pd=15.74 ps=15.74 $ 157 ohm, 1.20% of 13 units like the replica's switches of R_rep
xsw21n m21n gsmb vinn2 vss sky130_fd_pr__nfet_01v8_lvt w=7.58 l=0.15 nf=1 ad=2.198 as=2.198 pd=15.74 ps=15.74

* Integrator 3 back to 2, 26 units, 133.5 in GSM
xr23p1 voutn3 r23p1 vss lakro_r16
xr23p2 r23p1 r23p2 vss lakro_r8
xr23p3 r23p2 m23p vss lakro_r2
xr23n1 voutp3 r23n1 vss lakro_r16
xr23n2 r23n1 r23n2 vss lakro_r8
xr23n3 r23n2 m23n vss lakro_r2

* Its GSM segment, 107.5 units a side, shorted in WCDMA
xm23p1 m23p m23p1 vss lakro_r64
xm23p2 m23p1 m23p2 vss lakro_r32
xm23p3 m23p2 m23p3 vss lakro_r8
xm23p4 m23p3 m23p4 vss lakro_r2
xm23p5 m23p4 m23p5 vss lakro_runit
xm23p6 m23p5 vinp2 vss lakro_rhalf
xm23n1 m23n m23n1 vss lakro_r64
xm23n2 m23n1 m23n2 vss lakro_r32
xm23n3 m23n2 m23n3 vss lakro_r8
xm23n4 m23n3 m23n4 vss lakro_r2
xm23n5 m23n4 m23n5 vss lakro_runit
xm23n6 m23n5 vinn2 vss lakro_rhalf
xsw23p m23p gsmb vinp2 vss sky130_fd_pr__nfet_01v8_lvt w=3.79 l=0.15 nf=1 ad=1.099 as=1.099 pd=8.16 ps=8.16 $ 313 ohm, 1.20% of 26 units like the replica's switches of R_rep
xsw23n m23n gsmb vinn2 vss sky130_fd_pr__nfet_01v8_lvt w=3.79 l=0.15 nf=1 ad=1.099 as=1.099 pd=8.16 ps=8.16

* Integrator 2 to 3, 22.5 units, 115.5 in GSM
xr32p1 voutp2 r32p1 vss lakro_r16
xr32p2 r32p1 r32p2 vss lakro_r4
xr32p3 r32p2 r32p3 vss lakro_r2
xr32p4 r32p3 m32p vss lakro_rhalf
xr32n1 voutn2 r32n1 vss lakro_r16
xr32n2 r32n1 r32n2 vss lakro_r4
xr32n3 r32n2 r32n3 vss lakro_r2
xr32n4 r32n3 m32n vss lakro_rhalf

* Its GSM segment, 93 units a side, shorted in WCDMA
xm32p1 m32p m32p1 vss lakro_r64
xm32p2 m32p1 m32p2 vss lakro_r16
xm32p3 m32p2 m32p3 vss lakro_r8
xm32p4 m32p3 m32p4 vss lakro_r4
xm32p5 m32p4 vinp3 vss lakro_runit
xm32n1 m32n m32n1 vss lakro_r64
xm32n2 m32n1 m32n2 vss lakro_r16
xm32n3 m32n2 m32n3 vss lakro_r8
xm32n4 m32n3 m32n4 vss lakro_r4
xm32n5 m32n4 vinn3 vss lakro_runit
xsw32p m32p gsmb vinp3 vss sky130_fd_pr__nfet_01v8_lvt w=4.38 l=0.15 nf=1 ad=1.27 as=1.27 pd=9.34 ps=9.34 $ 271 ohm, 1.20% of 22.5 units like the replica's switches of R_rep
xsw32n m32n gsmb vinn3 vss sky130_fd_pr__nfet_01v8_lvt w=4.38 l=0.15 nf=1 ad=1.27 as=1.27 pd=9.34 ps=9.34

* Integrator 4 back to 3, 22.5 units, 115.5 in GSM
xr34p1 outn r34p1 vss lakro_r16
xr34p2 r34p1 r34p2 vss lakro_r4
xr34p3 r34p2 r34p3 vss lakro_r2
xr34p4 r34p3 m34p vss lakro_rhalf
xr34n1 outp r34n1 vss lakro_r16
xr34n2 r34n1 r34n2 vss lakro_r4
xr34n3 r34n2 r34n3 vss lakro_r2
xr34n4 r34n3 m34n vss lakro_rhalf

* Its GSM segment, 93 units a side, shorted in WCDMA
xm34p1 m34p m34p1 vss lakro_r64
xm34p2 m34p1 m34p2 vss lakro_r16
xm34p3 m34p2 m34p3 vss lakro_r8
xm34p4 m34p3 m34p4 vss lakro_r4
xm34p5 m34p4 vinp3 vss lakro_runit
xm34n1 m34n m34n1 vss lakro_r64
xm34n2 m34n1 m34n2 vss lakro_r16
xm34n3 m34n2 m34n3 vss lakro_r8
xm34n4 m34n3 m34n4 vss lakro_r4
xm34n5 m34n4 vinn3 vss lakro_runit
xsw34p m34p gsmb vinp3 vss sky130_fd_pr__nfet_01v8_lvt w=4.38 l=0.15 nf=1 ad=1.27 as=1.27 pd=9.34 ps=9.34 $ 271 ohm, 1.20% of 22.5 units like the replica's switches of R_rep
xsw34n m34n gsmb vinn3 vss sky130_fd_pr__nfet_01v8_lvt w=4.38 l=0.15 nf=1 ad=1.27 as=1.27 pd=9.34 ps=9.34

* Integrator 3 to 4, 21 units, 108 in GSM
xr43p1 voutp3 r43p1 vss lakro_r16
xr43p2 r43p1 r43p2 vss lakro_r4
xr43p3 r43p2 m43p vss lakro_runit
xr43n1 voutn3 r43n1 vss lakro_r16
xr43n2 r43n1 r43n2 vss lakro_r4
xr43n3 r43n2 m43n vss lakro_runit

* Its GSM segment, 87 units a side, shorted in WCDMA
xm43p1 m43p m43p1 vss lakro_r64
xm43p2 m43p1 m43p2 vss lakro_r16
xm43p3 m43p2 m43p3 vss lakro_r4
xm43p4 m43p3 m43p4 vss lakro_r2
xm43p5 m43p4 vinp4 vss lakro_runit
xm43n1 m43n m43n1 vss lakro_r64
xm43n2 m43n1 m43n2 vss lakro_r16
xm43n3 m43n2 m43n3 vss lakro_r4
xm43n4 m43n3 m43n4 vss lakro_r2
xm43n5 m43n4 vinn4 vss lakro_runit
xsw43p m43p gsmb vinp4 vss sky130_fd_pr__nfet_01v8_lvt w=4.69 l=0.15 nf=1 ad=1.36 as=1.36 pd=9.96 ps=9.96 $ 253 ohm, 1.20% of 21 units like the replica's switches of R_rep
xsw43n m43n gsmb vinn4 vss sky130_fd_pr__nfet_01v8_lvt w=4.69 l=0.15 nf=1 ad=1.36 as=1.36 pd=9.96 ps=9.96

* Damping of integrator 4, 73.5 units, 378 in GSM
xr44p1 outn r44p1 vss lakro_r64
xr44p2 r44p1 r44p2 vss lakro_r8
xr44p3 r44p2 r44p3 vss lakro_runit
xr44p4 r44p3 m44p vss lakro_rhalf
xr44n1 outp r44n1 vss lakro_r64
xr44n2 r44n1 r44n2 vss lakro_r8
xr44n3 r44n2 r44n3 vss lakro_runit
xr44n4 r44n3 m44n vss lakro_rhalf

* Its GSM segment, 304.5 units a side, shorted in WCDMA
xm44p1 m44p m44p1 vss lakro_r256
xm44p2 m44p1 m44p2 vss lakro_r32
xm44p3 m44p2 m44p3 vss lakro_r16
xm44p4 m44p3 vinp4 vss lakro_rhalf
xm44n1 m44n m44n1 vss lakro_r256
xm44n2 m44n1 m44n2 vss lakro_r32
xm44n3 m44n2 m44n3 vss lakro_r16
xm44n4 m44n3 vinn4 vss lakro_rhalf
xsw44p m44p gsmb vinp4 vss sky130_fd_pr__nfet_01v8_lvt w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26 $ 886 ohm, 1.20% of 73.5 units like the replica's switches of R_rep
xsw44n m44n gsmb vinn4 vss sky130_fd_pr__nfet_01v8_lvt w=1.34 l=0.15 nf=1 ad=0.3886 as=0.3886 pd=3.26 ps=3.26

* Added banks of integrators 2 to 4, three banks of the code a side, switched in for GSM
xgb2p voutn2 gb2p d0 d1 d2 d3 d4 vss lakro_capbank mult=3
xgb2n voutp2 gb2n d0 d1 d2 d3 d4 vss lakro_capbank mult=3
xgb3p voutn3 gb3p d0 d1 d2 d3 d4 vss lakro_capbank mult=3
xgb3n voutp3 gb3n d0 d1 d2 d3 d4 vss lakro_capbank mult=3
xgb4p outn gb4p d0 d1 d2 d3 d4 vss lakro_capbank mult=3
xgb4n outp gb4n d0 d1 d2 d3 d4 vss lakro_capbank mult=3

* Their mode switches at the virtual grounds
xgs2p gb2p gsm vinp2 vss sky130_fd_pr__nfet_01v8_lvt w=6.64 l=0.15 nf=1 ad=1.926 as=1.926 pd=13.86 ps=13.86 $ 179 ohm, three banks at 100 kHz lead as the 16-unit code switch at 2 MHz
xgs2n gb2n gsm vinn2 vss sky130_fd_pr__nfet_01v8_lvt w=6.64 l=0.15 nf=1 ad=1.926 as=1.926 pd=13.86 ps=13.86
xgs3p gb3p gsm vinp3 vss sky130_fd_pr__nfet_01v8_lvt w=6.64 l=0.15 nf=1 ad=1.926 as=1.926 pd=13.86 ps=13.86
xgs3n gb3n gsm vinn3 vss sky130_fd_pr__nfet_01v8_lvt w=6.64 l=0.15 nf=1 ad=1.926 as=1.926 pd=13.86 ps=13.86
xgs4p gb4p gsm vinp4 vss sky130_fd_pr__nfet_01v8_lvt w=6.64 l=0.15 nf=1 ad=1.926 as=1.926 pd=13.86 ps=13.86
xgs4n gb4n gsm vinn4 vss sky130_fd_pr__nfet_01v8_lvt w=6.64 l=0.15 nf=1 ad=1.926 as=1.926 pd=13.86 ps=13.86

* Plates of the added banks, 1.2 fF a unit of metal3 on the outputs
cgb2p voutn2 vss 212.4f
cgb2n voutp2 vss 212.4f
cgb3p voutn3 vss 212.4f
cgb3n voutp3 vss 212.4f
cgb4p outn vss 212.4f
cgb4n outp vss 212.4f

* Wire loads, outputs about 400 um and virtual grounds about 100 um
cwvoutp1 voutp1 vss 40f
cwvoutn1 voutn1 vss 40f
cwvoutp2 voutp2 vss 40f
cwvoutn2 voutn2 vss 40f
cwvoutp3 voutp3 vss 40f
cwvoutn3 voutn3 vss 40f
cwoutp outp vss 40f
cwoutn outn vss 40f
cwvinp1 vinp1 vss 10f
cwvinn1 vinn1 vss 10f
cwvinp2 vinp2 vss 10f
cwvinn2 vinn2 vss 10f
cwvinp3 vinp3 vss 10f
cwvinn3 vinn3 vss 10f
cwvinp4 vinp4 vss 10f
cwvinn4 vinn4 vss 10f
.ends lakro_leapfrog
