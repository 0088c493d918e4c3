* LAKRO channel

.subckt lakro_top vdd vss inp inn outp outn vref vcm l_rst l_int l_chop l_strobe l_calen l_c0 l_c1 l_c2 l_c3 l_c4 dec

* Signal path
xpole inp inn polep polen d0 d1 d2 d3 d4 vss lakro_inpole
xlf polep polen outp outn d0 d1 d2 d3 d4 vcm ib1 ib2 ib3 ib4 vdd vss lakro_leapfrog

* Tuning loop
xlad vref vcm thh thl vss lakro_ladder
xrep thh thl vcm rep_rst rep_rstb rep_int rep_intb chop chopb d0 d1 d2 d3 d4 ibr repp repn vdd vss lakro_replica
xcmp repp repn thh thl chop chopb strobe strobeb dec vdd vss lakro_cmp

* Bias and phase drivers
xbias ib1 ib2 ib3 ib4 ibr cal_en cal_enb vdd vss lakro_bias
xdrv l_rst l_int l_chop l_strobe l_calen l_c0 l_c1 l_c2 l_c3 l_c4 rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb d0 d1 d2 d3 d4 vdd vss lakro_drivers

* Wire loads, code lines and VCM about 2 mm across every bank
cwd0 d0 vss 200f
cwd1 d1 vss 200f
cwd2 d2 vss 200f
cwd3 d3 vss 200f
cwd4 d4 vss 200f
cwvcm vcm vss 200f

* Wire loads, bias lines about 1 mm
cwib1 ib1 vss 100f
cwib2 ib2 vss 100f
cwib3 ib3 vss 100f
cwib4 ib4 vss 100f
cwibr ibr vss 100f

* Wire loads, taps and phases about 500 um
cwthh thh vss 50f
cwthl thl vss 50f
cwrep_rst rep_rst vss 50f
cwrep_rstb rep_rstb vss 50f
cwrep_int rep_int vss 50f
cwrep_intb rep_intb vss 50f
cwchop chop vss 50f
cwchopb chopb vss 50f
cwstrobe strobe vss 50f
cwstrobeb strobeb vss 50f
.ends lakro_top
