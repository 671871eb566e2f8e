powerdown readout with a known leakage

* 3 uA through 400 kohm while pd is high
vdd vdd 0 1.2
rleak vdd 0 400k
vpd pd 0 pwl(0 1.2 {pd_fall} 1.2 {pd_end} 0)
vrf rf 0 sin(0 1 400e6)
rrf rf 0 1k

.control
save v(vdd) v(pd) i(vdd)
tran 0.1n 1.5u 0 0.1n
.endc

.include $ROOT/tb/powerdown_read.spice

.end
