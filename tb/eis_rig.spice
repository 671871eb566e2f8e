* eisprobe testbench rig

* Sequencer through d_cosim
* The bridges switch at half the supply with 100 ps edges. They swing to vdd, because a
* bridge scaled by vdd_seq stopped the transient at the first count edge. The stand-in
* load below still draws the cells' charge from the rail. Every output rests low in reset,
* where d_cosim holds them through the operating point, and eis_pgate turns pd_n, row0_n
* and col0_n back for the macro.
.subckt eis_seq_rig vdd_seq clk rst_n en cmp mode
+ pd_n rf_short az1 az2 bypass strobe row0_n row1 row2 row3 row4 row5 row6 row7 col0_n col1 col2
+ col3 col4 col5 col6 col7 swap ref_q code0 code1 code2 code3 code4 code5
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid
ain [clk rst_n en cmp mode] [dclk drst den dcmp dmode] eis_rig_in
aseq [dclk drst den dcmp dmode] [dpdn drfs daz1 daz2 dbyp dstb
+ dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0n dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0n dswap drefq
+ dk5 dk4 dk3 dk2 dk1 dk0 di6 di5 di4 di3 di2 di1 di0 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dval] eis_rig_seq
aout [dpdn drfs daz1 daz2 dbyp dstb
+ dr0n dr1 dr2 dr3 dr4 dr5 dr6 dr7 dc0n dc1 dc2 dc3 dc4 dc5 dc6 dc7 dswap drefq dk0 dk1 dk2 dk3 dk4 dk5
+ di0 di1 di2 di3 di4 di5 di6 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dval]
+ [pd_n rf_short az1 az2 bypass strobe
+ row0_n row1 row2 row3 row4 row5 row6 row7 col0_n col1 col2 col3 col4 col5 col6 col7 swap ref_q
+ code0 code1 code2 code3 code4 code5 code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6 code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid] eis_rig_out
.model eis_rig_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model eis_rig_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/eis_seq.vvp"]
.model eis_rig_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Sequencer input pins
ccmp cmp 0 10f
cclk clk 0 10f
cmode mode 0 10f
.ends

* Clock, reset and enable
* Each is a 100 ps edge through 100 ohm, as from a chip-level buffer. Enable repeats once
* a slot and falls for three clock cycles between conversions.
.subckt eis_clock_rig vdd clk rst_n en slot=1.9u en_at=25n
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_src rst_n 100
ven en_src 0 pulse(0 {vdd} {en_at} 100p 100p {slot-60n-100p} {slot})
ren en_src en 100
.ends

* Bias generator
* A PMOS mirror on the macro's own supply feeds ibias. Its diode sits on the generator's
* supply, so only the current into the pin is counted with the macro.
.subckt eis_bias_rig vdd ibias
vgen gen 0 {vdd}
iref gate 0 10u
xdiode gate gate gen gen sg13_lv_pmos w=4u l=2u
xsource ibias gate vdd vdd sg13_lv_pmos w=4u l=2u
.ends

* Spur and reference tones
* The spur source is 50 ohm, terminated by 50 ohm at rf_in, so each level is the peak at
* the pin. A level holds for one slot and moves in 1 ns while enable is low.
.subckt eis_tone_rig rf_in ref_p ref_n ref_q slot=1.9u
+ on1=0 on2=0 on3=0 on4=0 on5=0 off1=0 off2=0 off3=0 off4=0 off5=0 off_freq=420e6
+ ph1=0 ph2=0 ph3=0 ph4=0 ph5=0
venv_on env_on 0 pwl(0 {on1} {slot-1n} {on1} {slot} {on2} {2*slot-1n} {on2} {2*slot} {on3}
+ {3*slot-1n} {on3} {3*slot} {on4} {4*slot-1n} {on4} {4*slot} {on5})
venv_off env_off 0 pwl(0 {off1} {slot-1n} {off1} {slot} {off2} {2*slot-1n} {off2} {2*slot} {off3}
+ {3*slot-1n} {off3} {3*slot} {off4} {4*slot-1n} {off4} {4*slot} {off5})
* The spur's phase against the reference, in degrees, follows the slots the same way.
vphase phase 0 pwl(0 {ph1} {slot-1n} {ph1} {slot} {ph2} {2*slot-1n} {ph2} {2*slot} {ph3}
+ {3*slot-1n} {ph3} {3*slot} {ph4} {4*slot-1n} {ph4} {4*slot} {ph5})
brf rf_src 0 v = 2 * (v(env_on) * sin(2*pi*400e6*time + pi/180*v(phase))
+ + v(env_off) * sin(2*pi*off_freq*time))
rsource rf_src rf_in 50
rterm rf_in 0 50
* Advance the reference by a quarter turn while ref_q is high
* The synthesizer follows the sequencer's pin, so the turn takes ref_q's own 100 ps edge.
brefp refp_src 0 v = 0.3 * sin(2*pi*400e6*time + pi/2 * v(ref_q) / vdd)
brefn refn_src 0 v = -0.3 * sin(2*pi*400e6*time + pi/2 * v(ref_q) / vdd)
rrefp refp_src ref_p 50
rrefn refn_src ref_n 50
.ends

* Sequencer's supply current
* d_cosim draws nothing from the rail, so two inverters stand in for the routed cells. They
* charge 0.28 pF as clk falls and 0.39 pF as it rises, because the cells drew 0.30 and 0.42 pC
* in those half cycles at ss, 1.08 V and -40 C.
.subckt eis_seq_load vdd_seq clk
xfall_n fall clk 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xfall_p fall clk vdd_seq vdd_seq sg13_lv_pmos w=8u l=0.13u ng=2
cfall fall 0 0.28p
xrise_n rise fall 0 0 sg13_lv_nmos w=4u l=0.13u ng=1
xrise_p rise fall vdd_seq vdd_seq sg13_lv_pmos w=8u l=0.13u ng=2
crise rise 0 0.39p
.ends
