* eis_pgate switched rail of the sequencer

* Hold at reset while the rail is off or ramping
* One NMOS on vdd pulls a sequencer output low until ready. Only low levels are held at a
* cell's output, because a high one would forward-bias the cell's output PMOS into the
* unpowered well and charge vdd_seq. At minimum length the thin NMOS leaks least at 125 C.
.subckt eis_pgate_hold line hold vss
xhold line hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends eis_pgate_hold

* Restore a control that the macro needs high in reset
* The hold keeps the sequencer's side low, and this inverter on vdd gives the macro its
* high level. The PMOS is 0.3 um long, where it leaks least at 125 C.
.subckt eis_pgate_restore line control hold vdd vss
xhold line hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinv_p control line vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xinv_n control line vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends eis_pgate_restore

.subckt eis_pgate vdd vss en clk mode vdd_seq clk_seq ready mode_l pd_n row0_n col0_n pd row0 col0
+ rf_short az1 az2 bypass strobe row1 row2 row3 row4 row5 row6 row7
+ col1 col2 col3 col4 col5 col6 col7 swap ref_q code0 code1 code2 code3 code4 code5
+ code_i0 code_i1 code_i2 code_i3 code_i4 code_i5 code_i6
+ code_q0 code_q1 code_q2 code_q3 code_q4 code_q5 code_q6 valid

* Header
* The thick-oxide PMOS leaks 0.08 nA/um at ff and 125 C against 1.2 nA/um for the thin one
* at the same on-resistance, so 400 um stays near 30 nA off. 72 ohm at ss, 1.08 V and -40 C
* carries the sequencer's 35 uA mean with well under 1% drop.
xhead vdd_seq enb vdd vdd sg13_hv_pmos w=400u l=0.45u ng=40

* Local decoupling
* The cells draw most of a cycle's charge within a nanosecond of the clock's rising edge,
* faster than the header can follow. The sag from ready until valid falls only as the root
* of this capacitance. With 20 pF the 274 routed cells sag by 4.06% at fast_hot over a
* whole quadrature conversion, which keeps 0.9 points of the 5% for the rail's wiring in
* the routed block. The capacitor slows the rail to 21 ns at slow_cold, still 33 ns ahead
* of ready.
xdecap vdd_seq vss cap_cmim w=115.5u l=115.5u

* Enable
* enb drives the header's gate directly, so the rail ramps over a few nanoseconds and the
* inrush stays near a milliampere.
xen_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Wake-up delay
* The rail settles within 22 ns, and the flops stay cleared until ready rises 28 to 55 ns
* after en. The NMOS empties the capacitor within a few nanoseconds when en falls, so the
* isolation closes long before the rail decays.
xwake_p wake_r enb vdd vdd sg13_lv_pmos w=0.5u l=0.3u ng=1
xwake_r wake_r wake vss rppd w=0.5u l=70u b=0
xwake_n wake enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xwake_c wake vss cap_cmim w=25.8u l=25.8u
xiso_n iso wake vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xiso_p iso wake vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xready_n ready iso vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xready_p ready iso vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=1

* Clock gate
* clk meets only this NAND while en is low. en sits at the bottom of the stack, so clk
* moves no charge from vdd.
xclk_pa clk_g clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclk_pb clk_g en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xclk_na clk_g clk clk_m vss sg13_lv_nmos w=1u l=0.13u ng=1
xclk_nb clk_m en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclk_out_p clk_seq clk_g vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1
xclk_out_n clk_seq clk_g vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Mode latch
* mode_l follows the mode pin while en is low and holds it from en's rise, because the
* sequencer's cells are off or cleared until ready, 28 to 55 ns after en. The latch has
* its own en inverter, so the header's large gate on enb does not slow its closing. All
* twelve devices are minimum NMOS and 0.3 um PMOS on vdd, which leak least at 125 C, and
* mode_l drives only gates of the sequencer's cells, so it never back-powers vdd_seq.
xmode_en_n mode_enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmode_en_p mode_enb en vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xmode_pass_n mode mode_enb mode_m vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmode_pass_p mode en mode_m vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xmode_inv_n mode_mb mode_m vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmode_inv_p mode_mb mode_m vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
* The feedback inverter acts only while en is high, so the pass gate never fights it while
* the latch is open.
xmode_fb_n mode_m mode_mb mode_fn vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmode_fb_ne mode_fn en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmode_fb_p mode_m mode_mb mode_fp vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xmode_fb_pe mode_fp mode_enb vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xmode_out_n mode_l mode_mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmode_out_p mode_l mode_mb vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1

* Controls high at the macro in reset
xpd pd_n pd iso vdd vss eis_pgate_restore
xrow0 row0_n row0 iso vdd vss eis_pgate_restore
xcol0 col0_n col0 iso vdd vss eis_pgate_restore

* Controls and outputs low in reset
xrf_short rf_short iso vss eis_pgate_hold
xaz1 az1 iso vss eis_pgate_hold
xaz2 az2 iso vss eis_pgate_hold
xbypass bypass iso vss eis_pgate_hold
xstrobe strobe iso vss eis_pgate_hold
xrow1 row1 iso vss eis_pgate_hold
xrow2 row2 iso vss eis_pgate_hold
xrow3 row3 iso vss eis_pgate_hold
xrow4 row4 iso vss eis_pgate_hold
xrow5 row5 iso vss eis_pgate_hold
xrow6 row6 iso vss eis_pgate_hold
xrow7 row7 iso vss eis_pgate_hold
xcol1 col1 iso vss eis_pgate_hold
xcol2 col2 iso vss eis_pgate_hold
xcol3 col3 iso vss eis_pgate_hold
xcol4 col4 iso vss eis_pgate_hold
xcol5 col5 iso vss eis_pgate_hold
xcol6 col6 iso vss eis_pgate_hold
xcol7 col7 iso vss eis_pgate_hold
xswap swap iso vss eis_pgate_hold
xref_q ref_q iso vss eis_pgate_hold
xcode0 code0 iso vss eis_pgate_hold
xcode1 code1 iso vss eis_pgate_hold
xcode2 code2 iso vss eis_pgate_hold
xcode3 code3 iso vss eis_pgate_hold
xcode4 code4 iso vss eis_pgate_hold
xcode5 code5 iso vss eis_pgate_hold
xcode_i0 code_i0 iso vss eis_pgate_hold
xcode_i1 code_i1 iso vss eis_pgate_hold
xcode_i2 code_i2 iso vss eis_pgate_hold
xcode_i3 code_i3 iso vss eis_pgate_hold
xcode_i4 code_i4 iso vss eis_pgate_hold
xcode_i5 code_i5 iso vss eis_pgate_hold
xcode_i6 code_i6 iso vss eis_pgate_hold
xcode_q0 code_q0 iso vss eis_pgate_hold
xcode_q1 code_q1 iso vss eis_pgate_hold
xcode_q2 code_q2 iso vss eis_pgate_hold
xcode_q3 code_q3 iso vss eis_pgate_hold
xcode_q4 code_q4 iso vss eis_pgate_hold
xcode_q5 code_q5 iso vss eis_pgate_hold
xcode_q6 code_q6 iso vss eis_pgate_hold
xvalid valid iso vss eis_pgate_hold
.ends eis_pgate
