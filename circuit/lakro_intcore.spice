* LAKRO integrator core

.subckt lakro_intcore vinp vinn voutp voutn drvp drvn d0 d1 d2 d3 d4 vcm ibias gsm gsmb vdd vss

xota vinp vinn drvp drvn voutp voutn vcm ibias gsm gsmb vdd vss lakro_ota

* Feedback banks, each output to the opposite input
xbp voutn vinp d0 d1 d2 d3 d4 vss lakro_capbank
xbn voutp vinn d0 d1 d2 d3 d4 vss lakro_capbank

.ends lakro_intcore
