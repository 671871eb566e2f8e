offset readout with a planted comparator offset

* Same ramp as the offset bench, through a chain of gain 50 that lags by 100 ns
.param planted={planted}
venv env 0 pwl(0 -60u 1.2u -60u 2.0u 60u 2.3u 60u 3.1u -60u)
vdd vdd 0 1.2

* Ladder nodes stay inside the stand-in, as they do inside eis_core
.subckt stub_core env cmp
bgain drive 0 v = 50 * v(env)
rlag drive lpf_p 100k
clag lpf_p 0 1p
vn lpf_n 0 0
bcmp cmp 0 v = 0.6 * (1 + tanh((v(lpf_p) - v(lpf_n) + planted) / 10u))
.ends
xcore env cmp stub_core

.control
save v(vdd) v(cmp) v(env) v(xcore.lpf_p) v(xcore.lpf_n)
let ramp_start = 1.2e-6
let hold_end = 2.3e-6
tran 1n 3.1u 0 1n
.endc

.include $ROOT/tb/offset_trip.spice

.end
