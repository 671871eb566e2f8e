* eisprobe whole-chain testbench

.include $ROOT/tb/eis_rig.spice
.include $ROOT/spice/eis_core.spice

* Peak at the pin for a level in dBm into 50 ohm
.func peak(level) {sqrt(0.1*pow(10, level/10))}
* Slot length and enable, which the readout reads too
.param slot=1.9u en_at=25n

vdd vdd 0 {vdd}
xclock vdd clk rst_n en eis_clock_rig slot={slot} en_at={en_at}

* Hold mode from each slot's start until 20 ns after en, then drop it
* The pin is only high that long, so a conversion in mode 1 shows that eis_pgate's latch
* holds the mode. quadrature=0 keeps the pin low for the power mode.
.param quadrature=0
vmode mode_src 0 pulse(0 {quadrature*vdd} 0 100p 100p {en_at+20n-100p} {slot})
rmode mode_src mode 100
* Sequencer on its switched rail, behind the isolation gates
xpgate vdd 0 en clk mode vdd_seq clk_seq ready mode_l pd_n row0_n col0_n pd row0 col0
+ rf_short az1 az2 bypass strobe row1 row2 row3 row4 row5 row6 row7
+ col1 col2 col3 col4 col5 col6 col7 swap ref_q code0 code1 code2 code3 code4 code5
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid eis_pgate
xseq vdd_seq clk_seq rst_n ready cmp mode_l
+ pd_n rf_short az1 az2 bypass strobe row0_n row1 row2 row3 row4 row5 row6 row7
+ col0_n col1 col2 col3 col4 col5 col6 col7 swap ref_q code0 code1 code2 code3 code4 code5
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid eis_seq_rig
xseqload vdd_seq clk_seq eis_seq_load

xbias vdd ibias eis_bias_rig
xtone rf_in ref_p ref_n ref_q eis_tone_rig slot={slot}
+ on1={peak(on1)} on2={peak(on2)} on3={peak(on3)} on4={peak(on4)} on5={peak(on5)}
+ off1={peak(off1)} off2={peak(off2)} off3={peak(off3)} off4={peak(off4)} off5={peak(off5)}
+ ph1={ph1} ph2={ph2} ph3={ph3} ph4={ph4} ph5={ph5}
xcore vdd 0 rf_in ref_p ref_n ibias pd rf_short az1 az2 bypass strobe
+ row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 col7 swap cmp eis_core

* Solve with KLU, which cuts a conversion's time by about a third; no deck here runs .noise
.option method=gear reltol=1e-3 klu

* Levels in dBm per slot, on 400 MHz and on the off-tone; -200 is no tone
.param on1=-200 on2=-200 on3=-200 on4=-200 on5=-200
.param off1=-200 off2=-200 off3=-200 off4=-200 off5=-200

* Spur phase per slot against the reference, in degrees
.param ph1=0 ph2=0 ph3=0 ph4=0 ph5=0

.include $ROOT/tb/eis_measure.spice
