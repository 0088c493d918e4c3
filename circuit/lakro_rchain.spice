* LAKRO resistor chains

* Half unit
.subckt lakro_rhalf a b vss
xr1 a b vss lakro_runit
xr2 a b vss lakro_runit
.ends lakro_rhalf

* Two units
.subckt lakro_r2 a b vss
xr1 a m vss lakro_runit
xr2 m b vss lakro_runit
.ends lakro_r2

* Four units
.subckt lakro_r4 a b vss
xr1 a m vss lakro_r2
xr2 m b vss lakro_r2
.ends lakro_r4

* Eight units
.subckt lakro_r8 a b vss
xr1 a m vss lakro_r4
xr2 m b vss lakro_r4
.ends lakro_r8

* Sixteen units
.subckt lakro_r16 a b vss
xr1 a m vss lakro_r8
xr2 m b vss lakro_r8
.ends lakro_r16

* Thirty-two units
.subckt lakro_r32 a b vss
xr1 a m vss lakro_r16
xr2 m b vss lakro_r16
.ends lakro_r32

* Sixty-four units
.subckt lakro_r64 a b vss
xr1 a m vss lakro_r32
xr2 m b vss lakro_r32
.ends lakro_r64
