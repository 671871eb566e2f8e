eisprobe switched rail with the routed sequencer

.include $ROOT/tb/eis_rig.spice
.include $ROOT/build/seq/eis_seq_cells.spice

* Enable rises at 20 ns, and the comparator's decision toggles every three cycles
vdd vdd 0 {vdd}
xclock vdd clk rst_n en eis_clock_rig en_at=20n slot=2u
vcmp cmp 0 pulse(0 {vdd} 0 100p 100p 30n 60n)

* Routed cells behind the header, each control loaded as by the macro
xpgate vdd 0 en clk vdd_seq clk_seq ready pd_n row0_n col0_n pd row0 col0
+ rf_short az1 az2 bypass strobe row1 row2 row3 row4 row5 row6 row7
+ col1 col2 col3 col4 col5 col6 col7 code0 code1 code2 code3 code4 code5 valid eis_pgate
xseq vdd_seq 0 clk_seq rst_n ready cmp
+ pd_n rf_short az1 az2 bypass strobe row0_n row1 row2 row3 row4 row5 row6 row7
+ col0_n col1 col2 col3 col4 col5 col6 col7 code0 code1 code2 code3 code4 code5 valid eis_seq_cells
cpd pd 0 20f
crf_short rf_short 0 20f
caz1 az1 0 20f
caz2 az2 0 20f
cbypass bypass 0 20f
cstrobe strobe 0 20f
crow0 row0 0 20f
crow1 row1 0 20f
crow2 row2 0 20f
crow3 row3 0 20f
crow4 row4 0 20f
crow5 row5 0 20f
crow6 row6 0 20f
crow7 row7 0 20f
ccol0 col0 0 20f
ccol1 col1 0 20f
ccol2 col2 0 20f
ccol3 col3 0 20f
ccol4 col4 0 20f
ccol5 col5 0 20f
ccol6 col6 0 20f
ccol7 col7 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
cvalid valid 0 20f

.option method=gear reltol=1e-3 klu

.control
save v(vdd) v(vdd_seq) v(en) v(ready) v(pd_n) i(vdd)
tran 0.1n 0.5u 0 0.2n

* Time the wake-up from enable
meas tran supply avg v(vdd)
let half = supply / 2
let settled = 0.98 * supply
meas tran t_en when v(en)=$&half rise=1
meas tran t_rail when v(vdd_seq)=$&settled rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_start when v(pd_n)=$&half rise=1
let rail_ns = (t_rail - t_en) * 1e9
let ready_ns = (t_ready - t_en) * 1e9
let start_ns = (t_start - t_en) * 1e9
echo "rail_ns = $&rail_ns"
echo "ready_ns = $&ready_ns"
echo "start_ns = $&start_ns"

* Take the sag and the mean current once the sequencer counts
meas tran rail_low min v(vdd_seq) from=$&t_start to=0.5u
meas tran idd avg i(vdd) from=$&t_start to=0.5u
let droop = (supply - rail_low) / supply * 100
let idd_ua = -idd * 1e6
echo "seq_droop_pct = $&droop"
echo "active_ua = $&idd_ua"
.endc

.end
