* LAKRO replica integrator

.subckt lakro_replica thh thl vcm plus1 plus2 plus3 minus1 minus2 minus3 rep_rst rep_rstb rep_int rep_intb chop chopb
+ plate0 plate1 plate2 plate3 plate4 plate5 plate6 plate0b plate1b plate2b plate3b plate4b plate5b plate6b
+ d0 d1 d2 d3 d4 ibias outp outn vdd vss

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
* Set from the replica's trip with the drawn core. The OTA's finite bandwidth and the bank
* parasitics leave the charge short of the ideal, so R_rep sits below T / C(12). The trip then
* lies a quarter step below the ideal code at slow_cold and half a step above it at fast_hot,
* which balances the corner error there, where a code step is 3.1% and 1.9%.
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
xint vinp vinn outp outn outp outn d0 d1 d2 d3 d4 vcm ibias vss vdd vdd vss lakro_intcore

* Charge injection for the fractional trials
* One bank unit a side, its top plate on the virtual ground and plate B (metal3) on a mux, so no
* switch touches the integrating node. Plate input k is vcm + (k - 3) eighths of the threshold on
* side p and the mirror level on side n.
xinjp vinp platep sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
xinjn vinn platen sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* Plate B muxes
* The NMOS is wide because it alone carries the upper levels at slow_cold, where the PMOS is nearly off.
xmp0n platep plate0 minus3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0p platep plate0b minus3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1n platep plate1 minus2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1p platep plate1b minus2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2n platep plate2 minus1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2p platep plate2b minus1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp3n platep plate3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3p platep plate3b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp4n platep plate4 plus1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4p platep plate4b plus1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp5n platep plate5 plus2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp5p platep plate5b plus2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp6n platep plate6 plus3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp6p platep plate6b plus3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn0n platen plate0 plus3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn0p platen plate0b plus3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn1n platen plate1 plus2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn1p platen plate1b plus2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2n platen plate2 plus1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2p platen plate2b plus1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn3n platen plate3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn3p platen plate3b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn4n platen plate4 minus1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn4p platen plate4b minus1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn5n platen plate5 minus2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn5p platen plate5b minus2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn6n platen plate6 minus3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn6p platen plate6b minus3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
cwplatep platep vss 10f
cwplaten platen vss 10f
.ends lakro_replica
