eisprobe switched rail with the routed sequencer

.include $ROOT/build/seq/eis_seq_cells.spice

* Supply, clock, reset and enable at 20 ns
* The sources drive their pins directly. Behind the rig's 100 ohm the clock pin stopped the
* transient at slow_cold with a time step too small, 0.7 us after en.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vmode mode 0 0

* Comparator with a spur between codes 42 and 43
* cmp is high while the trial that row and col select lies below 42.5, so the search keeps
* and clears bits in turn, every select line moves, and the code ends at 42 (101010). The
* decision is one expression behind an RC, because a trial node of its own and a steeper
* decision stopped the transient at typical with a time step too small.
bcmp cmp_ideal 0 v = {vdd} * (1 + tanh(3 * (42.5 - (8 * (v(row1) + 2*v(row2) + 3*v(row3)
+ + 4*v(row4) + 5*v(row5) + 6*v(row6) + 7*v(row7)) + v(col1) + 2*v(col2) + 3*v(col3)
+ + 4*v(col4) + 5*v(col5) + 6*v(col6) + 7*v(col7)) / {vdd}))) / 2
rcmp cmp_ideal cmp 1k
ccmp cmp 0 20f

* Routed cells behind the header, each control loaded as by the macro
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
save v(vdd) v(vdd_seq) v(en) v(ready) v(pd_n) v(valid) i(vdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 0.1n 1.85u 0 0.2n

* Read the searched code at the end
meas tran code_supply avg v(vdd)
let code_half = code_supply / 2
meas tran code_bit0 find v(code0) at=1.84u
meas tran code_bit1 find v(code1) at=1.84u
meas tran code_bit2 find v(code2) at=1.84u
meas tran code_bit3 find v(code3) at=1.84u
meas tran code_bit4 find v(code4) at=1.84u
meas tran code_bit5 find v(code5) at=1.84u
let code = (code_bit0 gt code_half) + 2*(code_bit1 gt code_half) + 4*(code_bit2 gt code_half)
let code = code + 8*(code_bit3 gt code_half) + 16*(code_bit4 gt code_half) + 32*(code_bit5 gt code_half)
echo "code = $&code"
.endc

.include $ROOT/tb/rail_read.spice

.end
