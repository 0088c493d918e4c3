* LAKRO replica integrator

.subckt lakro_replica thh thl vcm rep_rst rep_rstb rep_int rep_intb chop chopb d0 d1 d2 d3 d4 ibias outp outn vdd vss

* Chop, taps straight in the first pass and crossed in the second
xchpn1 thh chopb rinp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchpp1 thh chop rinp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchnn1 thl chopb rinn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchnp1 thl chop rinn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchpn2 thl chop rinp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchpp2 thl chopb rinp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchnn2 thh chop rinn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xchnp2 thh chopb rinn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* R_rep, 6 2/3 units per side
* Predistorted from the transistor replica at tt: the OTA's finite bandwidth and the switches
* leave the charge about 4.7% short, so R_rep sits that much below T / C(12.5).
xrrepp1 rinp rrp1 vss lakro_r4
xrrepp2 rrp1 rrp2 vss lakro_r2
xrrepp3 rrp2 rxp vss lakro_runit
xrrepp4 rrp2 rxp vss lakro_r2
xrrepn1 rinn rrn1 vss lakro_r4
xrrepn2 rrn1 rrn2 vss lakro_r2
xrrepn3 rrn2 rxn vss lakro_runit
xrrepn4 rrn2 rxn vss lakro_r2

* Steering pair, into the virtual grounds while integrating
xstpn rxp rep_int vinp vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstpp rxp rep_intb vinp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstnn rxn rep_int vinn vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstnp rxn rep_intb vinn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Steering pair, ends joined otherwise so the taps carry the same load
xjpn rxp rep_intb join vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xjpp rxp rep_int join vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xjnn rxn rep_intb join vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xjnp rxn rep_int join vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Integrator
xint vinp vinn outp outn d0 d1 d2 d3 d4 vcm ibias vdd vss lakro_intcore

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
