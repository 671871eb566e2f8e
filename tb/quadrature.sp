eisprobe quadrature at -55 dBm with I negative and Q positive

.control
set slots = 1
* Limit the step to 0.125 ns, which read the same codes and valid time as 0.1 ns at every corner
set step_limit = 0.125n
save v(code_i0) v(code_i1) v(code_i2) v(code_i3) v(code_i4) v(code_i5) v(code_i6)
+ v(code_q0) v(code_q1) v(code_q2) v(code_q3) v(code_q4) v(code_q5) v(code_q6)
.endc

.include $ROOT/tb/eis_chain.spice

* Two conversions of 84 cycles, one idle cycle between them and the wake-up put valid
* 3.48 to 3.50 us after en, and the slot keeps the power mode's 48 ns before the reading
.param slot=3.62u quadrature=1 on1=-55 ph1=152.81

.include $ROOT/tb/quadrature_read.spice

.end
