fine offset readout with a planted comparator offset

* The fine bench's own timing and sweep drive a stand-in chain of known gain and lag
.include $ROOT/tb/offset_ramp.spice
.include $ROOT/tb/offset_fine_ramp.spice
.param planted={planted} chain={chain} pole={pole} zero={zero}
vdd vdd 0 1.2
vstrobe strobe 0 pulse(0 1.2 {release_end} 100p 100p {cycle/2-0.1n} {cycle})

* Ladder nodes stay inside the stand-in, as they do inside eis_core
* Two poles, the first one set per case and the second at 35 ns, lag the ladder. The
* ladder sits off zero by a set amount, as the real one does (7 to 17 mV) for the
* comparator's auto-zero to remove.
.subckt stub_core env strobe cmp
bgain drive 0 v = {chain} * v(env)
rfirst drive first 100k
cfirst first 0 {pole/100k}
bbuffer buffer 0 v = v(first) + {zero}
rsecond buffer lpf_p 35k
csecond lpf_p 0 1p
vn lpf_n 0 0

* Latch the sign of the ladder plus the planted offset at each strobe
bsign sign 0 v = (v(lpf_p) - v(lpf_n) - {zero} + {planted}) > 0 ? 1.2 : 0
abridge [sign strobe] [dsign dstrobe] stub_in
alatch dsign dstrobe NULL NULL dq dqb stub_latch
aout [dq] [cmp] stub_out
.model stub_in adc_bridge in_low=0.6 in_high=0.6
.model stub_latch d_dff
.model stub_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p
.ends
xcore fine_env strobe cmp stub_core

.control
save v(vdd) v(cmp) v(xcore.lpf_p) v(xcore.lpf_n)
tran 1n $&fine_stop 0 1n
.endc

.include $ROOT/tb/offset_fine_trip.spice

.end
