* LAKRO fourth-order leapfrog

.subckt lakro_leapfrog inp inn outp outn d0 d1 d2 d3 d4 vcm ib1 ib2 ib3 ib4 gsm gsmb vdd vss

* Integrators
xint1 vinp1 vinn1 voutp1 voutn1 voutp1 voutn1 d0 d1 d2 d3 d4 vcm ib1 gsm gsmb vdd vss lakro_intcore
xint2 vinp2 vinn2 voutp2 voutn2 voutp2 voutn2 d0 d1 d2 d3 d4 vcm ib2 gsm gsmb vdd vss lakro_intcore
xint3 vinp3 vinn3 voutp3 voutn3 voutp3 voutn3 d0 d1 d2 d3 d4 vcm ib3 gsm gsmb vdd vss lakro_intcore
xint4 vinp4 vinn4 outp outn outp outn d0 d1 d2 d3 d4 vcm ib4 gsm gsmb vdd vss lakro_intcore

* Input from the pole, 2.5 units
xr1inp1 inp r1inp vss lakro_r2
xr1inp2 r1inp vinp1 vss lakro_rhalf
xr1inn1 inn r1inn vss lakro_r2
xr1inn2 r1inn vinn1 vss lakro_rhalf

* Damping of integrator 1, 7.5 units
xr11p1 voutn1 r11p1 vss lakro_r4
xr11p2 r11p1 r11p2 vss lakro_r2
xr11p3 r11p2 r11p3 vss lakro_runit
xr11p4 r11p3 vinp1 vss lakro_rhalf
xr11n1 voutp1 r11n1 vss lakro_r4
xr11n2 r11n1 r11n2 vss lakro_r2
xr11n3 r11n2 r11n3 vss lakro_runit
xr11n4 r11n3 vinn1 vss lakro_rhalf

* Integrator 2 back to 1, 10.5 units
xr12p1 voutn2 r12p1 vss lakro_r8
xr12p2 r12p1 r12p2 vss lakro_r2
xr12p3 r12p2 vinp1 vss lakro_rhalf
xr12n1 voutp2 r12n1 vss lakro_r8
xr12n2 r12n1 r12n2 vss lakro_r2
xr12n3 r12n2 vinn1 vss lakro_rhalf

* Integrator 1 to 2, 13 units
xr21p1 voutp1 r21p1 vss lakro_r8
xr21p2 r21p1 r21p2 vss lakro_r4
xr21p3 r21p2 vinp2 vss lakro_runit
xr21n1 voutn1 r21n1 vss lakro_r8
xr21n2 r21n1 r21n2 vss lakro_r4
xr21n3 r21n2 vinn2 vss lakro_runit

* Integrator 3 back to 2, 26 units
xr23p1 voutn3 r23p1 vss lakro_r16
xr23p2 r23p1 r23p2 vss lakro_r8
xr23p3 r23p2 vinp2 vss lakro_r2
xr23n1 voutp3 r23n1 vss lakro_r16
xr23n2 r23n1 r23n2 vss lakro_r8
xr23n3 r23n2 vinn2 vss lakro_r2

* Integrator 2 to 3, 22.5 units
xr32p1 voutp2 r32p1 vss lakro_r16
xr32p2 r32p1 r32p2 vss lakro_r4
xr32p3 r32p2 r32p3 vss lakro_r2
xr32p4 r32p3 vinp3 vss lakro_rhalf
xr32n1 voutn2 r32n1 vss lakro_r16
xr32n2 r32n1 r32n2 vss lakro_r4
xr32n3 r32n2 r32n3 vss lakro_r2
xr32n4 r32n3 vinn3 vss lakro_rhalf

* Integrator 4 back to 3, 22.5 units
xr34p1 outn r34p1 vss lakro_r16
xr34p2 r34p1 r34p2 vss lakro_r4
xr34p3 r34p2 r34p3 vss lakro_r2
xr34p4 r34p3 vinp3 vss lakro_rhalf
xr34n1 outp r34n1 vss lakro_r16
xr34n2 r34n1 r34n2 vss lakro_r4
xr34n3 r34n2 r34n3 vss lakro_r2
xr34n4 r34n3 vinn3 vss lakro_rhalf

* Integrator 3 to 4, 21 units
xr43p1 voutp3 r43p1 vss lakro_r16
xr43p2 r43p1 r43p2 vss lakro_r4
xr43p3 r43p2 vinp4 vss lakro_runit
xr43n1 voutn3 r43n1 vss lakro_r16
xr43n2 r43n1 r43n2 vss lakro_r4
xr43n3 r43n2 vinn4 vss lakro_runit

* Damping of integrator 4, 73.5 units
xr44p1 outn r44p1 vss lakro_r64
xr44p2 r44p1 r44p2 vss lakro_r8
xr44p3 r44p2 r44p3 vss lakro_runit
xr44p4 r44p3 vinp4 vss lakro_rhalf
xr44n1 outp r44n1 vss lakro_r64
xr44n2 r44n1 r44n2 vss lakro_r8
xr44n3 r44n2 r44n3 vss lakro_runit
xr44n4 r44n3 vinn4 vss lakro_rhalf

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
