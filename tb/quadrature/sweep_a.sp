eisprobe quadrature sweep at -49 dBm, 0 to 90 degrees

.control
set slots = 3
set step_limit = 0.125n
save v(code_i0) v(code_i1) v(code_i2) v(code_i3) v(code_i4) v(code_i5) v(code_i6)
+ v(code_q0) v(code_q1) v(code_q2) v(code_q3) v(code_q4) v(code_q5) v(code_q6)
.endc

.include $ROOT/tb/eis_chain.spice
.param slot=3.62u quadrature=1 on1=-49 ph1=0 on2=-49 ph2=45 on3=-49 ph3=90

.include $ROOT/tb/quadrature_read.spice

.end
