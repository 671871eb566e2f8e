* eis_pgate switched rail of the sequencer
.subckt eis_pgate vdd vss en clk vdd_seq clk_seq ready
+ s_pd s_rf_short s_az1 s_az2 s_bypass s_strobe s_row0 s_row1 s_row2 s_row3 s_row4 s_row5
+ s_row6 s_row7 s_col0 s_col1 s_col2 s_col3 s_col4 s_col5 s_col6 s_col7 s_code0 s_code1
+ s_code2 s_code3 s_code4 s_code5 s_valid
+ pd rf_short az1 az2 bypass strobe row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2
+ col3 col4 col5 col6 col7 code0 code1 code2 code3 code4 code5 valid

* Header
* The thick-oxide PMOS leaks 0.08 nA/um at ff and 125 C against 1.2 nA/um for the thin one
* at the same on-resistance, so 400 um stays near 30 nA off. 72 ohm at ss, 1.08 V and -40 C
* carries the sequencer's 35 uA mean with well under 1% drop.
xhead vdd_seq enb vdd vdd sg13_hv_pmos w=400u l=0.45u ng=40

* Local decoupling
* The cells draw most of a cycle's charge within a nanosecond of the clock's rising edge,
* faster than the header can follow, so this capacitor holds the droop to 5%.
xdecap vdd_seq vss cap_cmim w=81.6u l=81.6u

* Enable
* enb drives the header's gate directly, so the rail ramps over a few nanoseconds and the
* inrush stays near a milliampere.
xen_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Wake-up delay
* The rail settles within 20 ns, and the flops stay cleared until ready rises about 50 ns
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

* Isolation of the controls held high
* NOR and inverter on vdd. PMOS are 0.3 um long and NMOS minimum length, where each
* leaks least at 125 C, and every gate leaks a few nanoamperes.
xo_pd_pa o_pd_m s_pd vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=1
xo_pd_pb o_pd iso o_pd_m vdd sg13_lv_pmos w=1.2u l=0.3u ng=1
xo_pd_na o_pd s_pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo_pd_nb o_pd iso vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi_pd_p pd o_pd vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_pd_n pd o_pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo_row0_pa o_row0_m s_row0 vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=1
xo_row0_pb o_row0 iso o_row0_m vdd sg13_lv_pmos w=1.2u l=0.3u ng=1
xo_row0_na o_row0 s_row0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo_row0_nb o_row0 iso vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi_row0_p row0 o_row0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_row0_n row0 o_row0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo_col0_pa o_col0_m s_col0 vdd vdd sg13_lv_pmos w=1.2u l=0.3u ng=1
xo_col0_pb o_col0 iso o_col0_m vdd sg13_lv_pmos w=1.2u l=0.3u ng=1
xo_col0_na o_col0 s_col0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xo_col0_nb o_col0 iso vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi_col0_p col0 o_col0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_col0_n col0 o_col0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* Isolation of the controls held low
xa_rf_short_pa a_rf_short s_rf_short vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_rf_short_pb a_rf_short ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_rf_short_na a_rf_short s_rf_short a_rf_short_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_rf_short_nb a_rf_short_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_rf_short_p rf_short a_rf_short vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_rf_short_n rf_short a_rf_short vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_az1_pa a_az1 s_az1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_az1_pb a_az1 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_az1_na a_az1 s_az1 a_az1_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_az1_nb a_az1_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_az1_p az1 a_az1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_az1_n az1 a_az1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_az2_pa a_az2 s_az2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_az2_pb a_az2 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_az2_na a_az2 s_az2 a_az2_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_az2_nb a_az2_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_az2_p az2 a_az2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_az2_n az2 a_az2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_bypass_pa a_bypass s_bypass vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_bypass_pb a_bypass ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_bypass_na a_bypass s_bypass a_bypass_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_bypass_nb a_bypass_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_bypass_p bypass a_bypass vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_bypass_n bypass a_bypass vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_strobe_pa a_strobe s_strobe vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_strobe_pb a_strobe ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_strobe_na a_strobe s_strobe a_strobe_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_strobe_nb a_strobe_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_strobe_p strobe a_strobe vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_strobe_n strobe a_strobe vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_row1_pa a_row1 s_row1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row1_pb a_row1 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row1_na a_row1 s_row1 a_row1_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_row1_nb a_row1_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_row1_p row1 a_row1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_row1_n row1 a_row1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_row2_pa a_row2 s_row2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row2_pb a_row2 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row2_na a_row2 s_row2 a_row2_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_row2_nb a_row2_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_row2_p row2 a_row2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_row2_n row2 a_row2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_row3_pa a_row3 s_row3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row3_pb a_row3 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row3_na a_row3 s_row3 a_row3_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_row3_nb a_row3_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_row3_p row3 a_row3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_row3_n row3 a_row3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_row4_pa a_row4 s_row4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row4_pb a_row4 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row4_na a_row4 s_row4 a_row4_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_row4_nb a_row4_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_row4_p row4 a_row4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_row4_n row4 a_row4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_row5_pa a_row5 s_row5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row5_pb a_row5 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row5_na a_row5 s_row5 a_row5_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_row5_nb a_row5_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_row5_p row5 a_row5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_row5_n row5 a_row5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_row6_pa a_row6 s_row6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row6_pb a_row6 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row6_na a_row6 s_row6 a_row6_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_row6_nb a_row6_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_row6_p row6 a_row6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_row6_n row6 a_row6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_row7_pa a_row7 s_row7 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row7_pb a_row7 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_row7_na a_row7 s_row7 a_row7_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_row7_nb a_row7_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_row7_p row7 a_row7 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_row7_n row7 a_row7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_col1_pa a_col1 s_col1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col1_pb a_col1 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col1_na a_col1 s_col1 a_col1_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_col1_nb a_col1_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_col1_p col1 a_col1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_col1_n col1 a_col1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_col2_pa a_col2 s_col2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col2_pb a_col2 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col2_na a_col2 s_col2 a_col2_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_col2_nb a_col2_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_col2_p col2 a_col2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_col2_n col2 a_col2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_col3_pa a_col3 s_col3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col3_pb a_col3 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col3_na a_col3 s_col3 a_col3_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_col3_nb a_col3_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_col3_p col3 a_col3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_col3_n col3 a_col3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_col4_pa a_col4 s_col4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col4_pb a_col4 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col4_na a_col4 s_col4 a_col4_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_col4_nb a_col4_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_col4_p col4 a_col4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_col4_n col4 a_col4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_col5_pa a_col5 s_col5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col5_pb a_col5 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col5_na a_col5 s_col5 a_col5_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_col5_nb a_col5_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_col5_p col5 a_col5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_col5_n col5 a_col5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_col6_pa a_col6 s_col6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col6_pb a_col6 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col6_na a_col6 s_col6 a_col6_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_col6_nb a_col6_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_col6_p col6 a_col6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_col6_n col6 a_col6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_col7_pa a_col7 s_col7 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col7_pb a_col7 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_col7_na a_col7 s_col7 a_col7_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_col7_nb a_col7_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_col7_p col7 a_col7 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_col7_n col7 a_col7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_code0_pa a_code0 s_code0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code0_pb a_code0 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code0_na a_code0 s_code0 a_code0_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_code0_nb a_code0_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_code0_p code0 a_code0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_code0_n code0 a_code0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_code1_pa a_code1 s_code1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code1_pb a_code1 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code1_na a_code1 s_code1 a_code1_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_code1_nb a_code1_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_code1_p code1 a_code1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_code1_n code1 a_code1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_code2_pa a_code2 s_code2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code2_pb a_code2 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code2_na a_code2 s_code2 a_code2_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_code2_nb a_code2_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_code2_p code2 a_code2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_code2_n code2 a_code2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_code3_pa a_code3 s_code3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code3_pb a_code3 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code3_na a_code3 s_code3 a_code3_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_code3_nb a_code3_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_code3_p code3 a_code3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_code3_n code3 a_code3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_code4_pa a_code4 s_code4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code4_pb a_code4 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code4_na a_code4 s_code4 a_code4_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_code4_nb a_code4_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_code4_p code4 a_code4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_code4_n code4 a_code4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_code5_pa a_code5 s_code5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code5_pb a_code5 ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_code5_na a_code5 s_code5 a_code5_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_code5_nb a_code5_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_code5_p code5 a_code5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_code5_n code5 a_code5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xa_valid_pa a_valid s_valid vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_valid_pb a_valid ready vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xa_valid_na a_valid s_valid a_valid_m vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xa_valid_nb a_valid_m ready vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xi_valid_p valid a_valid vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1
xi_valid_n valid a_valid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends eis_pgate
