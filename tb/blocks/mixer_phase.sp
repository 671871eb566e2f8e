* eis_mixer folded-node pole and in-phase lag at 400 MHz

.include $ROOT/spice/eis_bias.spice

* supply
vdd vdd 0 {vdd}

* ibias from a PMOS mirror on vdd
iref bref 0 10u
xbsd bref bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbso ibias bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2

* controls
vpd pd 0 0
vrs rf_short 0 0

* reference held at the LO crossing
vrefp srcp 0 0
vrefn srcn 0 0
rrefp srcp ref_p 50
rrefn srcn ref_n 50

* RF drive from 50 ohm into a 50 ohm termination
vrf srcrf 0 dc 0 ac 2
rsrc srcrf rf_in 50
rterm rf_in 0 50

* IF amplifier input load
cldp out_p 0 60f
cldn out_n 0 60f

* test current across the outputs for the output pole
iout out_n out_p dc 0 ac 0

xbias vdd 0 ibias pd ib_mix ib_if ib_comp ib_dac vg_rf vg_lo eis_bias
xdut vdd 0 rf_in ref_p ref_n rf_short pd ib_mix vg_rf vg_lo out_p out_n eis_mixer

* dummy loads for the other bias outputs
xlif ib_if ib_if 0 0 sg13_lv_nmos w=5u l=1u ng=2
xlcp ib_comp ib_comp 0 0 sg13_lv_nmos w=5u l=1u ng=2
xldc ib_dac 0 0 rhigh w=2u l=60u b=0

.control
save rf_in xdut.fp xdut.fn xdut.g1 xdut.g2
ac dec 50 10meg 50g
let fold = (v(xdut.fp) - v(xdut.fn))/(v(xdut.g1) - v(xdut.g2))
let total = -(v(xdut.fp) - v(xdut.fn))/v(rf_in)
let network = (v(xdut.g1) - v(xdut.g2))/v(rf_in)
let network_db = db(network)
let fold_db = db(fold)
let fold_deg = 180/pi*cph(fold)
let total_deg = 180/pi*cph(total)
let fold_db_rel = fold_db - fold_db[0]
let fold_deg_rel = fold_deg - fold_deg[0]

* read the loss and lag at 400 MHz
meas ac loss_at find fold_db_rel at=400meg
meas ac lag_at find fold_deg_rel at=400meg
meas ac total_at find total_deg at=400meg
meas ac network_at find network_db at=400meg
meas ac pole_at when fold_deg_rel=-45
let loss_db = -loss_at
let lag_deg = -lag_at
let total_lag_deg = -total_at
let input_loss_db = -network_at
let pole_ghz = pole_at/1e9
print loss_db lag_deg total_lag_deg input_loss_db pole_ghz

* drive the outputs alone and find the differential output pole
alter @vrf[acmag] = 0
alter @iout[acmag] = 1
save out_p out_n
ac dec 50 100k 1g
let zout = db(v(out_p) - v(out_n))
let zout_rel = zout - zout[0]
meas ac out_pole_at when zout_rel=-3
let out_pole_mhz = out_pole_at/1e6
print out_pole_mhz
.endc
.end
