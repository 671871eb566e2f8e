rail readout with a known sag

* 48 uA through 25 kohm, and the switched rail with its dips
vdd vdd 0 1.2
rload vdd 0 25k
ven en 0 pwl(0 0 20n 0 20.1n 1.2)
vrail vdd_seq 0 pwl({rail})
vready ready 0 pwl(0 0 57n 0 57.1n 1.2)
vstart pd_n 0 pwl(0 0 100n 0 100.1n 1.2)
vvalid valid 0 pwl({valid})

* Signed codes, low until valid
vcode_i0 code_i0 0 pwl({code_i0})
vcode_i1 code_i1 0 pwl({code_i1})
vcode_i2 code_i2 0 pwl({code_i2})
vcode_i3 code_i3 0 pwl({code_i3})
vcode_i4 code_i4 0 pwl({code_i4})
vcode_i5 code_i5 0 pwl({code_i5})
vcode_i6 code_i6 0 pwl({code_i6})
vcode_q0 code_q0 0 pwl({code_q0})
vcode_q1 code_q1 0 pwl({code_q1})
vcode_q2 code_q2 0 pwl({code_q2})
vcode_q3 code_q3 0 pwl({code_q3})
vcode_q4 code_q4 0 pwl({code_q4})
vcode_q5 code_q5 0 pwl({code_q5})
vcode_q6 code_q6 0 pwl({code_q6})

.control
save v(vdd) v(vdd_seq) v(en) v(ready) v(pd_n) v(valid) i(vdd)
+ v(code_i0) v(code_i1) v(code_i2) v(code_i3) v(code_i4) v(code_i5) v(code_i6)
+ v(code_q0) v(code_q1) v(code_q2) v(code_q3) v(code_q4) v(code_q5) v(code_q6)
tran 0.1n 1.9u 0 1n
.endc

.include $ROOT/tb/rail_read.spice

.end
