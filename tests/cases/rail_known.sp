rail readout with a known sag

* 48 uA through 25 kohm, and the switched rail with its dips
vdd vdd 0 1.2
rload vdd 0 25k
ven en 0 pwl(0 0 20n 0 20.1n 1.2)
vrail vdd_seq 0 pwl({rail})
vready ready 0 pwl(0 0 57n 0 57.1n 1.2)
vstart pd_n 0 pwl(0 0 100n 0 100.1n 1.2)
vvalid valid 0 pwl({valid})

.control
save v(vdd) v(vdd_seq) v(en) v(ready) v(pd_n) v(valid) i(vdd)
tran 0.1n 1.9u 0 1n
.endc

.include $ROOT/tb/rail_read.spice

.end
