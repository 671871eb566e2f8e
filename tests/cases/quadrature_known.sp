quadrature readout with known codes

* Two slots with the rig's enable, valid at given times and signed codes held a slot each
* A code is sign and magnitude, so -23 is 64 + 23.
.param slot=3.62u ph1={ph1} ph2={ph2} ph3=0 ph4=0 ph5=0
.param ci1={ci1} cq1={cq1} ci2={ci2} cq2={cq2}
.func level(code, bit) {1.2 * (floor(code / pow(2, bit)) - 2 * floor(code / pow(2, bit + 1)))}

vdd vdd 0 1.2
rload vdd 0 12k
ven en 0 pulse(0 1.2 25n 100p 100p {slot - 60n - 100p} {slot})
vvalid valid 0 pwl({valid})
vstrobe strobe 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 0
vci0 code_i0 0 pwl(0 {level(ci1, 0)} {slot - 1n} {level(ci1, 0)} {slot} {level(ci2, 0)})
vci1 code_i1 0 pwl(0 {level(ci1, 1)} {slot - 1n} {level(ci1, 1)} {slot} {level(ci2, 1)})
vci2 code_i2 0 pwl(0 {level(ci1, 2)} {slot - 1n} {level(ci1, 2)} {slot} {level(ci2, 2)})
vci3 code_i3 0 pwl(0 {level(ci1, 3)} {slot - 1n} {level(ci1, 3)} {slot} {level(ci2, 3)})
vci4 code_i4 0 pwl(0 {level(ci1, 4)} {slot - 1n} {level(ci1, 4)} {slot} {level(ci2, 4)})
vci5 code_i5 0 pwl(0 {level(ci1, 5)} {slot - 1n} {level(ci1, 5)} {slot} {level(ci2, 5)})
vci6 code_i6 0 pwl(0 {level(ci1, 6)} {slot - 1n} {level(ci1, 6)} {slot} {level(ci2, 6)})
vcq0 code_q0 0 pwl(0 {level(cq1, 0)} {slot - 1n} {level(cq1, 0)} {slot} {level(cq2, 0)})
vcq1 code_q1 0 pwl(0 {level(cq1, 1)} {slot - 1n} {level(cq1, 1)} {slot} {level(cq2, 1)})
vcq2 code_q2 0 pwl(0 {level(cq1, 2)} {slot - 1n} {level(cq1, 2)} {slot} {level(cq2, 2)})
vcq3 code_q3 0 pwl(0 {level(cq1, 3)} {slot - 1n} {level(cq1, 3)} {slot} {level(cq2, 3)})
vcq4 code_q4 0 pwl(0 {level(cq1, 4)} {slot - 1n} {level(cq1, 4)} {slot} {level(cq2, 4)})
vcq5 code_q5 0 pwl(0 {level(cq1, 5)} {slot - 1n} {level(cq1, 5)} {slot} {level(cq2, 5)})
vcq6 code_q6 0 pwl(0 {level(cq1, 6)} {slot - 1n} {level(cq1, 6)} {slot} {level(cq2, 6)})

.control
set slots = 2
set step_limit = 1n
save v(code_i0) v(code_i1) v(code_i2) v(code_i3) v(code_i4) v(code_i5) v(code_i6)
+ v(code_q0) v(code_q1) v(code_q2) v(code_q3) v(code_q4) v(code_q5) v(code_q6)
.endc

.include $ROOT/tb/eis_measure.spice
.include $ROOT/tb/quadrature_read.spice

.end
