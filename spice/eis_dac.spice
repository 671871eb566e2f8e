* eis_dac 64-unit rhigh string with 8 by 8 tap select
.subckt eis_dac vdd vss ib_dac row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 col7 swap out zero

* resistor string, tap k is k units above vss
* Every unit is written alike, so one search-and-replace of w and l sets the full scale.
* Units are 4 um wide, so the rhigh heads stay under a quarter of each unit.
xunit1 tap1 vss vss rhigh w=4e-6 l=0.875e-6 b=0
xunit2 tap2 tap1 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit3 tap3 tap2 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit4 tap4 tap3 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit5 tap5 tap4 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit6 tap6 tap5 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit7 tap7 tap6 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit8 tap8 tap7 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit9 tap9 tap8 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit10 tap10 tap9 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit11 tap11 tap10 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit12 tap12 tap11 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit13 tap13 tap12 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit14 tap14 tap13 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit15 tap15 tap14 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit16 tap16 tap15 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit17 tap17 tap16 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit18 tap18 tap17 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit19 tap19 tap18 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit20 tap20 tap19 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit21 tap21 tap20 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit22 tap22 tap21 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit23 tap23 tap22 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit24 tap24 tap23 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit25 tap25 tap24 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit26 tap26 tap25 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit27 tap27 tap26 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit28 tap28 tap27 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit29 tap29 tap28 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit30 tap30 tap29 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit31 tap31 tap30 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit32 tap32 tap31 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit33 tap33 tap32 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit34 tap34 tap33 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit35 tap35 tap34 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit36 tap36 tap35 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit37 tap37 tap36 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit38 tap38 tap37 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit39 tap39 tap38 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit40 tap40 tap39 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit41 tap41 tap40 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit42 tap42 tap41 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit43 tap43 tap42 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit44 tap44 tap43 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit45 tap45 tap44 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit46 tap46 tap45 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit47 tap47 tap46 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit48 tap48 tap47 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit49 tap49 tap48 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit50 tap50 tap49 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit51 tap51 tap50 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit52 tap52 tap51 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit53 tap53 tap52 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit54 tap54 tap53 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit55 tap55 tap54 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit56 tap56 tap55 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit57 tap57 tap56 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit58 tap58 tap57 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit59 tap59 tap58 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit60 tap60 tap59 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit61 tap61 tap60 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit62 tap62 tap61 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit63 tap63 tap62 vss rhigh w=4e-6 l=0.875e-6 b=0
xunit64 ib_dac tap63 vss rhigh w=4e-6 l=0.875e-6 b=0

* select input inverters and gate drivers
xrow0_in_n row0_b row0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow0_in_p row0_b row0 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow0_dr_n row0_g row0_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow0_dr_p row0_g row0_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow1_in_n row1_b row1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow1_in_p row1_b row1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow1_dr_n row1_g row1_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow1_dr_p row1_g row1_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow2_in_n row2_b row2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow2_in_p row2_b row2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow2_dr_n row2_g row2_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow2_dr_p row2_g row2_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow3_in_n row3_b row3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow3_in_p row3_b row3 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow3_dr_n row3_g row3_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow3_dr_p row3_g row3_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow4_in_n row4_b row4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow4_in_p row4_b row4 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow4_dr_n row4_g row4_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow4_dr_p row4_g row4_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow5_in_n row5_b row5 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow5_in_p row5_b row5 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow5_dr_n row5_g row5_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow5_dr_p row5_g row5_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow6_in_n row6_b row6 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow6_in_p row6_b row6 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow6_dr_n row6_g row6_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow6_dr_p row6_g row6_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow7_in_n row7_b row7 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow7_in_p row7_b row7 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xrow7_dr_n row7_g row7_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xrow7_dr_p row7_g row7_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol0_in_n col0_b col0 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol0_in_p col0_b col0 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol0_dr_n col0_g col0_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol0_dr_p col0_g col0_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol1_in_n col1_b col1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol1_in_p col1_b col1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol1_dr_n col1_g col1_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol1_dr_p col1_g col1_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol2_in_n col2_b col2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol2_in_p col2_b col2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol2_dr_n col2_g col2_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol2_dr_p col2_g col2_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol3_in_n col3_b col3 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol3_in_p col3_b col3 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol3_dr_n col3_g col3_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol3_dr_p col3_g col3_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol4_in_n col4_b col4 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol4_in_p col4_b col4 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol4_dr_n col4_g col4_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol4_dr_p col4_g col4_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol5_in_n col5_b col5 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol5_in_p col5_b col5 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol5_dr_n col5_g col5_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol5_dr_p col5_g col5_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol6_in_n col6_b col6 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol6_in_p col6_b col6 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol6_dr_n col6_g col6_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol6_dr_p col6_g col6_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol7_in_n col7_b col7 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol7_in_p col7_b col7 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xcol7_dr_n col7_g col7_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xcol7_dr_p col7_g col7_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1

* column switches, tap 8r+c onto row bus r
xcs0 vss col0_g bus0 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs1 tap1 col1_g bus0 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs2 tap2 col2_g bus0 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs3 tap3 col3_g bus0 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs4 tap4 col4_g bus0 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs5 tap5 col5_g bus0 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs6 tap6 col6_g bus0 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs7 tap7 col7_g bus0 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs8 tap8 col0_g bus1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs9 tap9 col1_g bus1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs10 tap10 col2_g bus1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs11 tap11 col3_g bus1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs12 tap12 col4_g bus1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs13 tap13 col5_g bus1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs14 tap14 col6_g bus1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs15 tap15 col7_g bus1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs16 tap16 col0_g bus2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs17 tap17 col1_g bus2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs18 tap18 col2_g bus2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs19 tap19 col3_g bus2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs20 tap20 col4_g bus2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs21 tap21 col5_g bus2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs22 tap22 col6_g bus2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs23 tap23 col7_g bus2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs24 tap24 col0_g bus3 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs25 tap25 col1_g bus3 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs26 tap26 col2_g bus3 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs27 tap27 col3_g bus3 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs28 tap28 col4_g bus3 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs29 tap29 col5_g bus3 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs30 tap30 col6_g bus3 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs31 tap31 col7_g bus3 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs32 tap32 col0_g bus4 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs33 tap33 col1_g bus4 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs34 tap34 col2_g bus4 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs35 tap35 col3_g bus4 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs36 tap36 col4_g bus4 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs37 tap37 col5_g bus4 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs38 tap38 col6_g bus4 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs39 tap39 col7_g bus4 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs40 tap40 col0_g bus5 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs41 tap41 col1_g bus5 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs42 tap42 col2_g bus5 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs43 tap43 col3_g bus5 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs44 tap44 col4_g bus5 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs45 tap45 col5_g bus5 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs46 tap46 col6_g bus5 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs47 tap47 col7_g bus5 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs48 tap48 col0_g bus6 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs49 tap49 col1_g bus6 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs50 tap50 col2_g bus6 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs51 tap51 col3_g bus6 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs52 tap52 col4_g bus6 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs53 tap53 col5_g bus6 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs54 tap54 col6_g bus6 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs55 tap55 col7_g bus6 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs56 tap56 col0_g bus7 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs57 tap57 col1_g bus7 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs58 tap58 col2_g bus7 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs59 tap59 col3_g bus7 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs60 tap60 col4_g bus7 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs61 tap61 col5_g bus7 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs62 tap62 col6_g bus7 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcs63 tap63 col7_g bus7 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1

* row switches, bus r onto out
xrs0 bus0 row0_g tap_out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xrs1 bus1 row1_g tap_out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xrs2 bus2 row2_g tap_out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xrs3 bus3 row3_g tap_out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xrs4 bus4 row4_g tap_out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xrs5 bus5 row5_g tap_out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xrs6 bus6 row6_g tap_out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xrs7 bus7 row7_g tap_out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1

* zero path, tap 0 through one column and one row switch held on
xzc vss vdd zbus vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xzr zbus vdd zero_in vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1

* sign crossbar, out and zero swapped while swap is high
* Both paths pass one crossbar switch, sized as the tap switches, so in power mode the
* zero path still matches the DAC path. Every switch is NMOS, because both sides sit
* below 0.1 V. The sequencer moves swap only while code 0 is selected, when both sides
* are at tap 0, so throwing it disturbs nothing stored on the reference capacitors.
xswap_in_n swap_b swap vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xswap_in_p swap_b swap vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xswap_dr_n swap_g swap_b vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xswap_dr_p swap_g swap_b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xstraight_t tap_out swap_b out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xstraight_z zero_in swap_b zero vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcrossed_t tap_out swap_g zero vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xcrossed_z zero_in swap_g out vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
.ends eis_dac
