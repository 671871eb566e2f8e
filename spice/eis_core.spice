* eis_core top wiring

.subckt eis_core vdd vss rf_in ref_p ref_n ibias pd rf_short az1 az2 bypass strobe
+ row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 col7 swap cmp

* Bias and signal path
xbias vdd vss ibias pd ib_mix ib_if ib_comp ib_dac vg_rf vg_lo eis_bias
xmixer vdd vss rf_in ref_p ref_n rf_short pd ib_mix vg_rf vg_lo mix_p mix_n eis_mixer
xifamp vdd vss mix_p mix_n pd ib_if if_p if_n eis_ifamp
xlpf vdd vss if_p if_n bypass lpf_p lpf_n eis_lpf

* Threshold and decision
xdac vdd vss ib_dac row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 swap dac zero eis_dac
xcomp vdd vss lpf_p lpf_n dac zero az1 az2 strobe pd ib_comp cmp eis_comp

* Estimated wire loads
* These stand for the routing between blocks until the macro is drawn: about 0.15 fF/um
* over the distances of a 300 um floor plan. mix_p and mix_n get none, because both of
* their ends are drawn and extracted, and the mixer's 2.4 pF output capacitors on them
* dwarf the short joint between the two cells.
cw_rf rf_in vss 30f
cw_refp ref_p vss 40f
cw_refn ref_n vss 40f
cw_ifp if_p vss 30f
cw_ifn if_n vss 30f
cw_lpfp lpf_p vss 30f
cw_lpfn lpf_n vss 30f
cw_dac dac vss 30f
cw_zero zero vss 30f
cw_ibmix ib_mix vss 20f
cw_ibif ib_if vss 20f
cw_ibcomp ib_comp vss 20f
cw_ibdac ib_dac vss 20f
cw_vgrf vg_rf vss 20f
cw_vglo vg_lo vss 20f
cw_pd pd vss 40f
cw_rfshort rf_short vss 20f
cw_az1 az1 vss 20f
cw_az2 az2 vss 20f
cw_bypass bypass vss 20f
cw_strobe strobe vss 20f
cw_swap swap vss 20f
cw_cmp cmp vss 10f
.ends
