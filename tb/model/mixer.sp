* eis_mixer gain and lag for the model

* supply and bias
vdd vdd 0 {vdd}
iref bref 0 10u
xbsd bref bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbso ibias bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
vpd pd 0 0
vrs rf_short 0 0

* in-phase reference, 50 ohm each side
vrefp srcp 0 sin(0 0.3 400meg)
vrefn srcn 0 sin(0 -0.3 400meg)
rrefp srcp ref_p 50
rrefn srcn ref_n 50

* -45 dBm tone, sign flipped at 200 ns, and a small-signal source for the lag
brf srcrf 0 v = 3.556m*sin(2*3.14159265359*400e6*time)*(time < 200n ? 1 : -1)
vrfac srcac srcrf dc 0 ac 2
rsrc srcac rf_in 50
rterm rf_in 0 50

* IF amplifier input load
cldp out_p 0 60f
cldn out_n 0 60f

xbias vdd 0 ibias pd ib_mix ib_if ib_comp ib_dac vg_rf vg_lo eis_bias
xdut vdd 0 rf_in ref_p ref_n rf_short pd ib_mix vg_rf vg_lo out_p out_n eis_mixer
xlif ib_if ib_if 0 0 sg13_lv_nmos w=5u l=1u ng=2
xlcp ib_comp ib_comp 0 0 sg13_lv_nmos w=5u l=1u ng=2
xldc ib_dac 0 0 rhigh w=2u l=60u b=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save out_p out_n rf_in xdut.fp xdut.fn

* read the lag of the folded node at 400 MHz, reference at its crossing
ac lin 1 400meg 400meg
let total = -(v(xdut.fp) - v(xdut.fn))/v(rf_in)
let mixer_lag_deg = -180/pi*ph(total)
echo "mixer_lag_deg = $&mixer_lag_deg"

* read the gain from the two signs of the tone
tran 25p 400n 0 25p
let vdiff = v(out_p) - v(out_n)
meas tran out_pos avg vdiff from=175n to=200n
meas tran out_neg avg vdiff from=375n to=400n
let gain_v = (out_pos - out_neg)/(2*1.778e-3)
let mixer_gain_db = 20*log10(abs(gain_v))
echo "mixer_gain_db = $&mixer_gain_db"
.endc
.end
