* LAKRO channel

.subckt lakro_top vdd vss inp inn outp outn vref vcm l_rst l_int l_chop l_strobe l_calen l_c0 l_c1 l_c2 l_c3 l_c4
+ l_plate0 l_plate1 l_plate2 l_plate3 l_plate4 l_plate5 l_plate6 dec gsm

* Signal path
xpole inp inn polep polen d0 d1 d2 d3 d4 mode modeb vdd vss lakro_inpole
xlf polep polen outp outn d0 d1 d2 d3 d4 vcm ib1 ib2 ib3 ib4 mode modeb vdd vss lakro_leapfrog

* Tuning loop
xlad vref vcm thh thl plus1 plus2 plus3 minus1 minus2 minus3 vss lakro_ladder
xrep thh thl vcm plus1 plus2 plus3 minus1 minus2 minus3 rep_rst rep_rstb rep_int rep_intb chop chopb
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate0b plate1b plate2b plate3b plate4b plate5b plate6b d0 d1 d2 d3 d4 ibr repp repn vdd vss lakro_replica
xcmp repp repn thh thl chop chopb strobe strobeb dec vdd vss lakro_cmp

* Bias and phase drivers
xbias ib1 ib2 ib3 ib4 ibr cal_en cal_enb mode modeb vdd vss lakro_bias
xdrv l_rst l_int l_chop l_strobe l_calen l_c0 l_c1 l_c2 l_c3 l_c4 l_plate0 l_plate1 l_plate2 l_plate3 l_plate4 l_plate5 l_plate6
+ rep_rst rep_rstb rep_int rep_intb chop chopb strobe strobeb cal_en cal_enb d0 d1 d2 d3 d4
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate0b plate1b plate2b plate3b plate4b plate5b plate6b gsm mode modeb vdd vss lakro_drivers

* Wire loads, code lines and VCM about 2 mm across every bank
cwd0 d0 vss 200f
cwd1 d1 vss 200f
cwd2 d2 vss 200f
cwd3 d3 vss 200f
cwd4 d4 vss 200f
cwvcm vcm vss 200f

* Wire loads, mode lines about 2 mm to every mode switch
cwmode mode vss 200f
cwmodeb modeb vss 200f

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

* Wire loads, plate B levels and selects about 200 um
cwplus1 plus1 vss 20f
cwplus2 plus2 vss 20f
cwplus3 plus3 vss 20f
cwminus1 minus1 vss 20f
cwminus2 minus2 vss 20f
cwminus3 minus3 vss 20f
cwplate0 plate0 vss 20f
cwplate1 plate1 vss 20f
cwplate2 plate2 vss 20f
cwplate3 plate3 vss 20f
cwplate4 plate4 vss 20f
cwplate5 plate5 vss 20f
cwplate6 plate6 vss 20f
cwplate0b plate0b vss 20f
cwplate1b plate1b vss 20f
cwplate2b plate2b vss 20f
cwplate3b plate3b vss 20f
cwplate4b plate4b vss 20f
cwplate5b plate5b vss 20f
cwplate6b plate6b vss 20f
.ends lakro_top
