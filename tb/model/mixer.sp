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

* -45 dBm tone, sign flipped at 200 ns, then 90 degrees ahead of the reference from 400 ns
* The quadrature output over the in-phase one gives the whole lag of the spur's path against
* the reference's, the switching quad's included, which a small-signal run cannot see.
brf srcrf 0 v = 3.556m*(time < 400n ? sin(2*3.14159265359*400e6*time)*(time < 200n ? 1 : -1)
+ : cos(2*3.14159265359*400e6*time))
rsrc srcrf rf_in 50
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
save out_p out_n

* read the gain from the two signs of the tone, and the lag from the quadrature tone
tran 25p 600n 0 25p
let vdiff = v(out_p) - v(out_n)
meas tran out_pos avg vdiff from=175n to=200n
meas tran out_neg avg vdiff from=375n to=400n
meas tran out_quad avg vdiff from=575n to=600n
let in_phase = (out_pos - out_neg)/2
let quadrature = out_quad - (out_pos + out_neg)/2
let gain_v = in_phase/1.778e-3
let mixer_gain_db = 20*log10(abs(gain_v))
let mixer_lag_deg = 180/pi*atan(quadrature/in_phase)
echo "mixer_gain_db = $&mixer_gain_db"
echo "mixer_lag_deg = $&mixer_lag_deg"
.endc
.end
