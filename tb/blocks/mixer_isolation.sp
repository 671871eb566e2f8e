* eis_mixer input switch isolation and self-mixing change

* supply
vdd vdd 0 {vdd}

* ibias from PMOS mirrors on vdd, one a copy
iref bref 0 20u
xbsd bref bref vdd vdd sg13_lv_pmos w=10u l=1u ng=4
xbsa ibias_a bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbsb ibias_b bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2

* controls: copy a measures, copy b is in auto-zero
vpd pd 0 0
vrsa rs_a 0 0
vrsb rs_b 0 {vdd}

* in-phase reference, 50 ohm each side, shared by both copies
vrefp srcp 0 dc 0 sin(0 0.3 400meg)
vrefn srcn 0 dc 0 sin(0 -0.3 400meg)
rrefp srcp ref_p 50
rrefn srcn ref_n 50

* RF port of each copy, no tone in the transient
vrf srcrf 0 dc 0 ac 2
rsrca srcrf rf_a 50
rterma rf_a 0 50
rsrcb srcrf rf_b 50
rtermb rf_b 0 50

* reference leakage onto each RF gate, standing in for layout coupling
clka ref_p xduta.g1 1f
clkb ref_p xdutb.g1 1f

* IF amplifier input load
clap outa_p 0 60f
clan outa_n 0 60f
clbp outb_p 0 60f
clbn outb_n 0 60f

xbiasa vdd 0 ibias_a pd ibm_a ibi_a ibc_a ibd_a vgrf_a vglo_a eis_bias
xduta vdd 0 rf_a ref_p ref_n rs_a pd ibm_a vgrf_a vglo_a outa_p outa_n eis_mixer
xbiasb vdd 0 ibias_b pd ibm_b ibi_b ibc_b ibd_b vgrf_b vglo_b eis_bias
xdutb vdd 0 rf_b ref_p ref_n rs_b pd ibm_b vgrf_b vglo_b outb_p outb_n eis_mixer

* dummy loads for the other bias outputs
xlia ibi_a ibi_a 0 0 sg13_lv_nmos w=5u l=1u ng=2
xlca ibc_a ibc_a 0 0 sg13_lv_nmos w=5u l=1u ng=2
xlda ibd_a 0 0 rhigh w=2u l=60u b=0
xlib ibi_b ibi_b 0 0 sg13_lv_nmos w=5u l=1u ng=2
xlcb ibc_b ibc_b 0 0 sg13_lv_nmos w=5u l=1u ng=2
xldb ibd_b 0 0 rhigh w=2u l=60u b=0

.option method=gear reltol=1e-4
.control
save rf_a rf_b xduta.g1 xdutb.g1 xduta.ina xdutb.ina

* compare the RF gate with the series switch closed and open
ac lin 1 400meg 400meg
let gate_closed = mag(v(xduta.g1)/v(rf_a))
let gate_open = mag(v(xdutb.g1)/v(rf_b))
let iso_db = db(gate_closed/gate_open)
print gate_closed gate_open iso_db

* run the reference alone and compare the settled outputs
save outa_p outa_n outb_p outb_n
tran 10p 300n 0 10p
let selfa = v(outa_p) - v(outa_n)
let selfb = v(outb_p) - v(outb_n)
meas tran selfmix_meas avg selfa from=275n to=300n
meas tran selfmix_az avg selfb from=275n to=300n
let selfmix_mv = 1e3*selfmix_meas
let selfmix_az_mv = 1e3*selfmix_az
let selfmix_change_mv = 1e3*(selfmix_meas - selfmix_az)
print selfmix_mv selfmix_az_mv selfmix_change_mv
.endc
.end
