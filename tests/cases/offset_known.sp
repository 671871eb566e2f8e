offset readout with a planted comparator offset

* The bench's own timing and ramp drive a stand-in chain of known gain and lag
.include $ROOT/tb/offset_ramp.spice
.param planted={planted} chain={chain} pole={pole}
vdd vdd 0 1.2
vstrobe strobe 0 pulse(0 1.2 {release_end} 100p 100p {cycle/2-0.1n} {cycle})

* Ladder nodes stay inside the stand-in, as they do inside eis_core
* Two poles, the first one set per case and the second at 20 ns, lag the ladder.
.subckt stub_core env strobe cmp
bgain drive 0 v = {chain} * v(env)
rfirst drive first 100k
cfirst first 0 {pole/100k}
bbuffer buffer 0 v = v(first)
rsecond buffer lpf_p 20k
csecond lpf_p 0 1p
vn lpf_n 0 0

* Latch the sign of the ladder plus the planted offset at each strobe
bsign sign 0 v = (v(lpf_p) - v(lpf_n) + {planted}) > 0 ? 1.2 : 0
abridge [sign strobe] [dsign dstrobe] stub_in
alatch dsign dstrobe NULL NULL dq dqb stub_latch
aout [dq] [cmp] stub_out
.model stub_in adc_bridge in_low=0.6 in_high=0.6
.model stub_latch d_dff
.model stub_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
.ends
xcore env strobe cmp stub_core

.control
save v(vdd) v(cmp) v(env) v(xcore.lpf_p) v(xcore.lpf_n)
tran 1n $&stop 0 1n
.endc

.include $ROOT/tb/offset_trip.spice

.end
