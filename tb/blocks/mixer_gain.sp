* eis_mixer conversion gain at 400 MHz

.include $ROOT/spice/eis_bias.spice

* supply with sense sources
vdd vdd 0 {vdd}
vsm vdd vddm 0
vsb vdd vddb 0

* ibias from a PMOS mirror on vdd
iref bref 0 10u
xbsd bref bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbso ibias bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2

* controls
vpd pd 0 0
vrs rf_short 0 0

* in-phase reference, 50 ohm each side
vrefp srcp 0 sin(0 0.3 400meg)
vrefn srcn 0 sin(0 -0.3 400meg)
rrefp srcp ref_p 50
rrefn srcn ref_n 50

* tone at -45 dBm from 50 ohm into a 50 ohm termination, sign flipped at 200 ns
brf srcrf 0 v = 3.556m*sin(2*3.14159265359*400e6*time)*(time < 200n ? 1 : -1)
rsrc srcrf rf_in 50
rterm rf_in 0 50

* IF amplifier input load
cldp out_p 0 60f
cldn out_n 0 60f

xbias vddb 0 ibias pd ib_mix ib_if ib_comp ib_dac vg_rf vg_lo eis_bias
xdut vddm 0 rf_in ref_p ref_n rf_short pd ib_mix vg_rf vg_lo out_p out_n eis_mixer

* dummy loads for the other bias outputs
xlif ib_if ib_if 0 0 sg13_lv_nmos w=5u l=1u ng=2
xlcp ib_comp ib_comp 0 0 sg13_lv_nmos w=5u l=1u ng=2
xldc ib_dac 0 0 rhigh w=2u l=60u b=0

.option method=gear reltol=1e-4
.save v(out_p) v(out_n) i(vsm) v(xdut.fp) v(xdut.fn) v(xdut.tail) v(vg_rf) v(vg_lo) v(ib_mix)
.control
* A 25 ps step (100 points a reference cycle) reads the gain within 0.01 dB
* of a 10 ps step in about half the time.
tran 25p 400n 0 25p
let vdiff = v(out_p) - v(out_n)
let vcm = (v(out_p) + v(out_n))/2
meas tran out_pos avg vdiff from=175n to=200n
meas tran out_neg avg vdiff from=375n to=400n
meas tran out_cm_v avg vcm from=375n to=400n
meas tran idd_avg avg i(vsm) from=375n to=400n
meas tran fold_min min v(xdut.fp) from=375n to=400n
meas tran fold_max max v(xdut.fp) from=375n to=400n
meas tran tail_v avg v(xdut.tail) from=375n to=400n
let gain_v = (out_pos - out_neg)/(2*1.778e-3)
let conversion_gain_db = 20*log10(abs(gain_v))
let offset_mv = 1e3*(out_pos + out_neg)/2
let idd_ua = 1e6*idd_avg
let vg_rf_v = v(vg_rf)[length(v(vg_rf))-1]
let vg_lo_v = v(vg_lo)[length(v(vg_lo))-1]
print gain_v conversion_gain_db out_cm_v idd_ua offset_mv fold_min fold_max tail_v vg_rf_v vg_lo_v
.endc
.end
