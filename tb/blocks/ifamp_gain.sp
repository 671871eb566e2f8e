* eis_ifamp gain and range
.option method=gear reltol=1e-4
.include $ROOT/spice/eis_lpf.spice

* supplies, the amplifier on its own source
vamp vdda 0 {vdd}
vbench vdd 0 {vdd}

* bias current from a PMOS mirror, off in power-down
iref bref 0 pwl(0 10u 100n 10u 100.1n 0)
xbrefdio bref bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbrefout ib bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2

* mixer-like source, 3.5 kohm of rppd a side from 0.3 V
vcm cm 0 0.3
vdiff dp 0 dc 0 ac 1
ep sp cm dp 0 0.5
en sn cm dp 0 -0.5
xrsp sp inp 0 rppd w=2u l=27u b=0
xrsn sn inn 0 rppd w=2u l=27u b=0

* controls, power-down asserted at 100 ns for the transient only
vpd pd 0 pwl(0 0 100n 0 100.1n {vdd})
vbyp byp 0 0

* amplifier, ladder and comparator capacitors
xamp vdda 0 inp inn pd ib ifp ifn eis_ifamp
xlpf vdda 0 ifp ifn byp outp outn eis_lpf
xcsp outp 0 cap_cmim w=11.5u l=11.5u
xcsn outn 0 cap_cmim w=11.5u l=11.5u

.control
save v(vdda) v(ifp) v(ifn) v(outp) v(outn) i(vamp) v(xamp.tail1) v(xamp.tail2) v(xamp.mid_p) v(xamp.mid_n)

* report the operating point
echo "ifamp_gain: operating point"
op
let out_cm_v = (v(ifp)+v(ifn))/2
let mid_cm_v = (v(xamp.mid_p)+v(xamp.mid_n))/2
let idd_ua = -i(vamp)*1e6
let tail_vsd_1 = v(vdda)-v(xamp.tail1)
let tail_vsd_2 = v(vdda)-v(xamp.tail2)
let pair_vsd_1 = v(xamp.tail1)-mid_cm_v
let pair_vsd_2 = v(xamp.tail2)-out_cm_v
print out_cm_v mid_cm_v idd_ua tail_vsd_1 tail_vsd_2 pair_vsd_1 pair_vsd_2

* check the tail at the top of the input common mode
alter vcm dc=0.36
op
let tail_vsd_1_cmhi = v(vdda)-v(xamp.tail1)
print tail_vsd_1_cmhi

* check the first pair at the bottom of the input common mode
alter vcm dc=0.24
op
let pair_vsd_1_cmlo = v(xamp.tail1)-(v(xamp.mid_p)+v(xamp.mid_n))/2
print pair_vsd_1_cmlo
alter vcm dc=0.3

* read the differential gain at 100 kHz
echo "ifamp_gain: gain at 100 kHz"
ac lin 3 99k 101k
let vod_db = db(v(ifp)-v(ifn))
meas ac gain_db find vod_db at=100k

* sweep the differential input
echo "ifamp_gain: differential sweep"
dc vdiff -0.08 0.08 0.0002
let vod = v(outp)-v(outn)
let gain = deriv(vod)
meas dc gain_zero find gain at=0
let gain_dc_db = 20*log10(gain_zero)
meas dc gain_p150 find gain when vod=0.15
meas dc gain_n150 find gain when vod=-0.15
meas dc gain_p300 find gain when vod=0.3
meas dc gain_n300 find gain when vod=-0.3
let gain_ratio_p150 = gain_p150/gain_zero
let gain_ratio_n150 = gain_n150/gain_zero
let gain_ratio_p300 = gain_p300/gain_zero
let gain_ratio_n300 = gain_n300/gain_zero
print gain_dc_db gain_ratio_p150 gain_ratio_n150 gain_ratio_p300 gain_ratio_n300

* power down and read the supply current
echo "ifamp_gain: power-down transient"
tran 0.1n 300n
let idd_tran_ua = -i(vamp)*1e6
meas tran idd_pd_ua avg idd_tran_ua from=250n to=300n
.endc
.end
