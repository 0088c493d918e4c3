* LAKRO channel model

* Resistors are whole and half units of runit as the filter synthesis gives them, written
* here and never read from the leapfrog netlist. The OTA is the Verilog-A module lakro_ota,
* which a deck loads with pre_osdi.
.subckt lakro_model_channel inp inn outp outn vcm runit=1k cbank=5p cpole=60p a0=3000 fu=170meg vswing=1 a3=0
.model ota lakro_ota a0={a0} fu={fu} vswing={vswing} a3={a3}

* Input pole, 2.5 units into the grounded pole bank
rpp inp polep {2.5*runit}
rpn inn polen {2.5*runit}
cpp polep 0 {cpole}
cpn polen 0 {cpole}

* Integrators, each bank from an output to the opposite input
n1 vinp1 vinn1 voutp1 voutn1 vcm ota
c1p voutn1 vinp1 {cbank}
c1n voutp1 vinn1 {cbank}
n2 vinp2 vinn2 voutp2 voutn2 vcm ota
c2p voutn2 vinp2 {cbank}
c2n voutp2 vinn2 {cbank}
n3 vinp3 vinn3 voutp3 voutn3 vcm ota
c3p voutn3 vinp3 {cbank}
c3n voutp3 vinn3 {cbank}
n4 vinp4 vinn4 outp outn vcm ota
c4p outn vinp4 {cbank}
c4n outp vinn4 {cbank}

* Input to integrator 1, 2.5 units
r1inp polep vinp1 {2.5*runit}
r1inn polen vinn1 {2.5*runit}

* Damping of integrator 1, 7.5 units
r11p voutn1 vinp1 {7.5*runit}
r11n voutp1 vinn1 {7.5*runit}

* Integrator 2 back to 1, 10.5 units
r12p voutn2 vinp1 {10.5*runit}
r12n voutp2 vinn1 {10.5*runit}

* Integrator 1 to 2, 13 units
r21p voutp1 vinp2 {13*runit}
r21n voutn1 vinn2 {13*runit}

* Integrator 3 back to 2, 26 units
r23p voutn3 vinp2 {26*runit}
r23n voutp3 vinn2 {26*runit}

* Integrator 2 to 3, 22.5 units
r32p voutp2 vinp3 {22.5*runit}
r32n voutn2 vinn3 {22.5*runit}

* Integrator 4 back to 3, 22.5 units
r34p outn vinp3 {22.5*runit}
r34n outp vinn3 {22.5*runit}

* Integrator 3 to 4, 21 units
r43p voutp3 vinp4 {21*runit}
r43n voutn3 vinn4 {21*runit}

* Damping of integrator 4, 73.5 units
r44p outn vinp4 {73.5*runit}
r44n outp vinn4 {73.5*runit}
.ends lakro_model_channel
