* eis_bias output currents and power-down

* supply with sense sources
vdd vdd 0 {vdd}
vsb vdd vddb 0
vsm vdd vddm 0

* ibias from a PMOS mirror on vdd
iref bref 0 10u
xbsd bref bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbso ibsrc bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
vsin ibsrc ibias 0

* power-down asserted at 300 ns with a 100 ps edge
vpd pd 0 pulse(0 {vdd} 300n 100p 100p 1 2)
vrs rf_short 0 0

* reference and RF ports idle
rrefp ref_p 0 50
rrefn ref_n 0 50
rterm rf_in 0 25

xbias vddb 0 ibias pd ib_mix ib_if ib_comp ib_dac vg_rf vg_lo eis_bias

* mixer on ib_mix, receiving diodes on ib_if and ib_comp, string on ib_dac
vsmx ib_mix ibm 0
xdut vddm 0 rf_in ref_p ref_n rf_short pd ibm vg_rf vg_lo out_p out_n eis_mixer
vsif ib_if ibi 0
xlif ibi ibi 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vscp ib_comp ibc 0
xlcp ibc ibc 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vsdc ib_dac ibd 0
xldc ibd 0 0 rhigh w=2u l=66u b=0

.option method=gear reltol=1e-4
.save i(vsb) i(vsm) i(vsin) i(vsmx) i(vsif) i(vscp) i(vsdc) v(vg_rf) v(vg_lo) v(ibd) v(ibm) v(ibi)
.control
tran 100p 600n

* read the active figures before power-down
meas tran ib_mix_a avg i(vsmx) from=250n to=300n
meas tran ib_if_a avg i(vsif) from=250n to=300n
meas tran ib_comp_a avg i(vscp) from=250n to=300n
meas tran ib_dac_a avg i(vsdc) from=250n to=300n
meas tran vg_rf_a avg v(vg_rf) from=250n to=300n
meas tran vg_lo_a avg v(vg_lo) from=250n to=300n
meas tran v_dac_top avg v(ibd) from=250n to=300n
meas tran v_mix_diode avg v(ibm) from=250n to=300n
meas tran idd_bias avg i(vsb) from=250n to=300n
meas tran idd_mix avg i(vsm) from=250n to=300n
meas tran i_pin avg i(vsin) from=250n to=300n

* read the power-down figures
meas tran idd_bias_pd avg i(vsb) from=550n to=600n
meas tran idd_mix_pd avg i(vsm) from=550n to=600n
meas tran i_pin_pd avg i(vsin) from=550n to=600n
meas tran ib_mix_pd avg i(vsmx) from=550n to=600n

let ib_mix_ua = 1e6*ib_mix_a
let ib_if_ua = 1e6*ib_if_a
let ib_comp_ua = 1e6*ib_comp_a
let ib_dac_ua = 1e6*ib_dac_a
let idd_bias_ua = 1e6*(idd_bias + i_pin)
let idd_mix_ua = 1e6*idd_mix
let idd_pd_ua = 1e6*(idd_bias_pd + i_pin_pd)
let idd_mix_pd_ua = 1e6*idd_mix_pd
let vg_rf_v = vg_rf_a
let vg_lo_v = vg_lo_a
let ib_mix_pd_ua = 1e6*ib_mix_pd
print ib_mix_ua ib_if_ua ib_comp_ua ib_dac_ua vg_rf_v vg_lo_v v_dac_top v_mix_diode
print idd_bias_ua idd_mix_ua idd_pd_ua idd_mix_pd_ua ib_mix_pd_ua
.endc
.end
