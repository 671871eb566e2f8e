eisprobe offset after auto-zero, fine readout

.include $ROOT/tb/eis_rig.spice
.include $ROOT/spice/eis_core.spice
.include $ROOT/tb/offset_ramp.spice
.include $ROOT/tb/offset_fine_ramp.spice

vdd vdd 0 {vdd}
xbias vdd ibias eis_bias_rig
xcore vdd 0 rf_in ref_p ref_n ibias pd rf_short az1 az2 bypass strobe
+ row0 row1 row2 row3 row4 row5 row6 row7 col0 col1 col2 col3 col4 col5 col6 col7 swap cmp eis_core

* Auto-zero and release
* The controls come from sources through 100 ohm, because this bench holds the DAC at
* code 0 and strobes every clock cycle, which the sequencer never does.
vpd pd_src 0 pwl(0 {vdd} {az_start} {vdd} {az_start+0.1n} 0)
vrfshort rfshort_src 0 pwl(0 0 {az_start} 0 {az_start+0.1n} {vdd} {release_end} {vdd} {release_end+0.1n} 0)
vaz1 az1_src 0 pwl(0 0 {az_start} 0 {az_start+0.1n} {vdd} {az1_open} {vdd} {az1_open+0.1n} 0)
vaz2 az2_src 0 pwl(0 0 {az_start} 0 {az_start+0.1n} {vdd} {az2_open} {vdd} {az2_open+0.1n} 0)
vbypass bypass_src 0 pwl(0 0 {az_start} 0 {az_start+0.1n} {vdd} {bypass_end} {vdd} {bypass_end+0.1n} 0)
vstrobe strobe_src 0 pulse(0 {vdd} {release_end} 100p 100p {cycle/2-0.1n} {cycle})
rpd pd_src pd 100
rrfshort rfshort_src rf_short 100
raz1 az1_src az1 100
raz2 az2_src az2 100
rbypass bypass_src bypass 100
rstrobe strobe_src strobe 100
ccmp cmp 0 10f

* Hold the DAC at code 0
vselect select 0 {vdd}
rrow0 select row0 100
rcol0 select col0 100
vdeselect deselect 0 0
rrow1 deselect row1 100
rrow2 deselect row2 100
rrow3 deselect row3 100
rrow4 deselect row4 100
rrow5 deselect row5 100
rrow6 deselect row6 100
rrow7 deselect row7 100
rcol1 deselect col1 100
rcol2 deselect col2 100
rcol3 deselect col3 100
rcol4 deselect col4 100
rcol5 deselect col5 100
rcol6 deselect col6 100
rcol7 deselect col7 100
rswap deselect swap 100

* In-phase tone swept through zero and back
brf rf_src 0 v = 2 * v(fine_env) * sin(2*pi*400e6*time)
rsource rf_src rf_in 50
rterm rf_in 0 50
vrefp refp_src 0 sin(0 0.3 400e6 0 0 0)
vrefn refn_src 0 sin(0 0.3 400e6 0 0 180)
rrefp refp_src ref_p 50
rrefn refn_src ref_n 50

* Solve with KLU and trapezoidal steps of 0.125 ns
* The change of reference self-mixing at release is sensitive to the step. Against gear
* at 0.05 ns (typical, seed 3), gear at 0.1 ns read the ladder 0.39 mV high after release
* and trapezoidal steps of 0.125 ns 0.25 mV high, at about a fifth less time.
.option method=trap reltol=1e-3 klu

.control
save v(vdd) v(cmp) v(xcore.lpf_p) v(xcore.lpf_n)
tran 0.125n $&fine_stop 0 0.125n
.endc

.include $ROOT/tb/offset_fine_trip.spice

.end
