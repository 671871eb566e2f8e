eisprobe power-down current

.include $ROOT/tb/eis_rig.spice
.include $ROOT/spice/eis_core.spice
.include $ROOT/build/seq/eis_seq_cells.spice

* Enable stays low after the reset, while the clock and the reference keep running
* The sequencer is the routed netlist in the kit's cells on the switched rail, so the
* header's leakage into them and the clock gate's pin count in idd_ua.
vdd vdd 0 {vdd}
xclock vdd clk rst_n en eis_clock_rig en_at=1 slot=2
vmode mode_src 0 0
rmode mode_src mode 100
xpgate vdd 0 en clk mode vdd_seq clk_seq ready mode_l pd_n row0_n col0_n pd row0 col0
+ rf_short az1 az2 bypass strobe row1 row2 row3 row4 row5 row6 row7
+ col1 col2 col3 col4 col5 col6 col7 swap ref_q code0 code1 code2 code3 code4 code5
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid eis_pgate
xseq vdd_seq 0 clk_seq rst_n ready cmp mode_l
+ pd_n rf_short az1 az2 bypass strobe row0_n row1 row2 row3 row4 row5 row6 row7
+ col0_n col1 col2 col3 col4 col5 col6 col7 swap ref_q code0 code1 code2 code3 code4 code5
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid eis_seq_cells

xbias vdd ibias eis_bias_rig
xtone rf_in ref_p ref_n ref_q eis_tone_rig on1=1m
xcore vdd 0 rf_in ref_p ref_n ibias pd rf_short az1 az2 bypass strobe
+ row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 col7 swap cmp eis_core

* Solve with KLU, which cuts a conversion's time by about a third; no deck here runs .noise
.option method=gear reltol=1e-3 klu

.control
save v(vdd) v(pd) v(vdd_seq) i(vdd)
tran 0.1n 0.5u 0 0.25n
.endc

.include $ROOT/tb/powerdown_read.spice

.end
