* LAKRO replica integrator

.subckt lakro_replica thh thl vcm rep_rst rep_rstb rep_int rep_intb chop chopb d0 d1 d2 d3 d4 ibias outp outn vdd vss

* Chop, taps straight in the first pass and crossed in the second
* Every switch in series with R_rep is wide, because its on-resistance adds to R_rep and
* moves with the corner while the leapfrog has no such switch (40 um keeps it near 1%).
xchpn1 thh chopb rinp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=6.96 as=6.96 pd=47.5 ps=47.5
xchpp1 thh chop rinp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=6.96 as=6.96 pd=47.5 ps=47.5
xchnn1 thl chopb rinn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=6.96 as=6.96 pd=47.5 ps=47.5
xchnp1 thl chop rinn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=6.96 as=6.96 pd=47.5 ps=47.5
xchpn2 thl chop rinp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=6.96 as=6.96 pd=47.5 ps=47.5
xchpp2 thl chopb rinp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=6.96 as=6.96 pd=47.5 ps=47.5
xchnn2 thh chop rinn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=6.96 as=6.96 pd=47.5 ps=47.5
xchnp2 thh chopb rinn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=6.96 as=6.96 pd=47.5 ps=47.5

* R_rep, 7 units per side
* Set from the calibration transients so that the trip lands about half a step above the code
* whose corner is 2.0 MHz, centred between slow_cold and fast_hot. The OTA's finite bandwidth and
* the bank parasitics leave the charge short of the ideal, so R_rep sits below T / C(12.5).
xrrepp1 rinp rrp1 vss lakro_r4
xrrepp2 rrp1 rrp2 vss lakro_r2
xrrepp3 rrp2 rxp vss lakro_runit
xrrepn1 rinn rrn1 vss lakro_r4
xrrepn2 rrn1 rrn2 vss lakro_r2
xrrepn3 rrn2 rxn vss lakro_runit

* Steering pair, into the virtual grounds while integrating
xstpn rxp rep_int vinp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xstpp rxp rep_intb vinp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xstnn rxn rep_int vinn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xstnp rxn rep_intb vinn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=4.35 as=4.35 pd=30.6 ps=30.6

* Steering pair, ends joined otherwise so the taps carry the same load
xjpn rxp rep_intb join vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xjpp rxp rep_int join vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xjnn rxn rep_intb join vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=4.35 as=4.35 pd=30.6 ps=30.6
xjnp rxn rep_int join vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=4.35 as=4.35 pd=30.6 ps=30.6

* Integrator
xint vinp vinn outp outn outp outn d0 d1 d2 d3 d4 vcm ibias vdd vss lakro_intcore

* Reset across both banks, about 500 ohm on 5 pF
xrspn outn rep_rst vinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrspp outn rep_rstb vinp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsnn outp rep_rst vinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsnp outp rep_rstb vinn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads, outputs about 200 um to the comparator
cwoutp outp vss 20f
cwoutn outn vss 20f
cwvinp vinp vss 10f
cwvinn vinn vss 10f
.ends lakro_replica
