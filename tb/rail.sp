eisprobe switched rail with the routed sequencer

.include $ROOT/build/seq/eis_seq_cells.spice

* Supply, clock, reset and enable at 20 ns
* The sources drive their pins directly. Behind the rig's 100 ohm the clock pin stopped the
* transient at slow_cold with a time step too small, 0.7 us after en.
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
ven en 0 pwl(0 0 20n 0 20.1n {vdd})

* Quadrature mode, with the pin dropped 20 ns after en as a chip may
vmode mode 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)

* Comparator with a signal of +42.5 codes for I and -21.5 codes for Q
* cmp is high while the signal lies above the threshold, which is the trial that row and col
* select, negated while swap is high. I then reads +42 (101010) and Q -21 (sign high,
* 010101), so the trial, swap and ref_q lines all switch. The decision is a current into an
* RC of 1 ns, so no source forces cmp and the node keeps a capacitor.
bcmp 0 cmp i = {vdd} / 10k * (1 + tanh(3 * (42.5 - 64 * v(ref_q) / {vdd} - (1 - 2 * v(swap) / {vdd})
+ * (8 * (v(row1) + 2*v(row2) + 3*v(row3) + 4*v(row4) + 5*v(row5) + 6*v(row6) + 7*v(row7))
+ + v(col1) + 2*v(col2) + 3*v(col3) + 4*v(col4) + 5*v(col5) + 6*v(col6) + 7*v(col7)) / {vdd}))) / 2
rcmp cmp 0 10k
ccmp cmp 0 100f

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
cswap swap 0 20f
cref_q ref_q 0 20f
ccode_i0 code_i0 0 20f
ccode_i1 code_i1 0 20f
ccode_i2 code_i2 0 20f
ccode_i3 code_i3 0 20f
ccode_i4 code_i4 0 20f
ccode_i5 code_i5 0 20f
ccode_i6 code_i6 0 20f
ccode_q0 code_q0 0 20f
ccode_q1 code_q1 0 20f
ccode_q2 code_q2 0 20f
ccode_q3 code_q3 0 20f
ccode_q4 code_q4 0 20f
ccode_q5 code_q5 0 20f
ccode_q6 code_q6 0 20f
cvalid valid 0 20f

.option method=gear reltol=1e-3 klu

.control
* Step at most 0.2 ns
* Limits from 0.4 to 1 ns each stopped the transient at one corner or another with a time
* step too small while the rail wakes up, at 1 ns even with cmp held by a plain source.
save v(vdd) v(vdd_seq) v(en) v(ready) v(pd_n) v(valid) i(vdd)
+ v(code_i0) v(code_i1) v(code_i2) v(code_i3) v(code_i4) v(code_i5) v(code_i6)
+ v(code_q0) v(code_q1) v(code_q2) v(code_q3) v(code_q4) v(code_q5) v(code_q6)
tran 0.1n 3.56u 0 0.2n
.endc

.include $ROOT/tb/rail_read.spice

.end
