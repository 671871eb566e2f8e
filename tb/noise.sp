eisprobe front-end noise estimate

* Supply and bias
vdd vdd 0 {vdd}
iref bref 0 10u
xbsd bref bref vdd vdd sg13_lv_pmos w=4u l=2u
xbso ibias bref vdd vdd sg13_lv_pmos w=4u l=2u

* Controls in measurement
vpd pd 0 0
vrs rf_short 0 0
vbyp bypass 0 0

* Spur port from 50 ohm into 50 ohm, reference ports idle
vrf rf_src 0 dc 0 ac 1
rsource rf_src rf_in 50
rterm rf_in 0 50
rrefp ref_p 0 50
rrefn ref_n 0 50

* Front end with its real loads
xbias vdd 0 ibias pd ib_mix ib_if ib_comp ib_dac vg_rf vg_lo eis_bias
xmixer vdd 0 rf_in ref_p ref_n rf_short pd ib_mix vg_rf vg_lo mix_p mix_n eis_mixer
xifamp vdd 0 mix_p mix_n pd ib_if if_p if_n eis_ifamp
xlpf vdd 0 if_p if_n bypass lpf_p lpf_n eis_lpf
xcsp lpf_p 0 cap_cmim w=11.5u l=11.5u
xcsn lpf_n 0 cap_cmim w=11.5u l=11.5u
xlcp ib_comp ib_comp 0 0 sg13_lv_nmos w=8u l=1u ng=2
xldc ib_dac 0 0 rhigh w=2u l=66u b=0

* Hold the quad in one switched state
* ngspice has no periodic noise analysis, so the quad is frozen at the reference's peak
* (about 0.25 V at its gates). Noise after the quad passes as it is. Noise ahead of the
* quad reaches baseband from around 400 MHz once the quad switches, so it is taken there.
blop xmixer.lop 0 v = v(vg_lo) - 0.25
blon xmixer.lon 0 v = v(vg_lo) + 0.25

* Test current across the folded nodes, silent and without bias
ifold xmixer.fp xmixer.fn dc 0 ac 1

* Shunts that short the folded nodes for the noise after the quad
cshunt_p xmixer.fp 0 1e-18
cshunt_n xmixer.fn 0 1e-18

* A lone rppd load for the noise check, and the temperature for kT
icheck 0 check dc 10u ac 1
xrcheck check 0 0 rppd w=1u l=19.2u b=0
bkelvin kelvin 0 v = temper + 273.15

.option method=gear reltol=1e-4
.option method=gear reltol=1e-4
.control
* Check that rppd makes noise against 4kTR
op
let r_check = v(check) / 10u
let kelvin = v(kelvin)
noise v(check) icheck lin 3 99k 101k
setplot previous
let rppd_noise_ratio = onoise_spectrum[1] / sqrt(4 * 1.380649e-23 * op1.kelvin * op1.r_check)
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* Read the folded-node impedance and the transimpedance to the ladder
* Each noise analysis leaves two plots and an AC one before it, so this AC plot is ac2, the
* folded-node noise is noise3 and the ladder's noise is noise5.
ac dec 20 1k 1g
let z_fold = mag(v(xmixer.fp) - v(xmixer.fn))
let h_ladder = mag(v(lpf_p) - v(lpf_n))

* Take the noise current across the folded nodes near 400 MHz
* Point 112 of the grid lies at 398 MHz.
noise v(xmixer.fp, xmixer.fn) vrf dec 20 1k 1g
setplot previous
let s_fold = (onoise_spectrum / ac2.z_fold)^2
let s_fold_rf = s_fold[112]

* Take the noise after the quad with the folded nodes shorted
alter cshunt_p = 1
alter cshunt_n = 1
noise v(lpf_p, lpf_n) vrf dec 20 1k 1g
setplot previous
let s_after = onoise_spectrum^2

* Add the folded-node noise from around 400 MHz, as the switching quad brings it down
let s_ladder = s_after + ac2.h_ladder^2 * noise3.s_fold_rf

* Weight by auto-zero's difference of two samples 1 us apart
* The comparator sees the ladder at its last strobe less the ladder when auto-zero ended,
* which passes 4 sin^2(pi f T) of the noise and so doubles the white part.
let cds = 4 * sin(pi * frequency * 1e-6)^2
let total = integ(s_ladder * cds)
let total_after = integ(s_after * cds)
let total_fold = integ(ac2.h_ladder^2 * noise3.s_fold_rf * cds)
let top = length(total) - 1
let code_noise_uv = sqrt(total[top]) * 1e6
let after_quad_uv = sqrt(total_after[top]) * 1e6
let ahead_of_quad_uv = sqrt(total_fold[top]) * 1e6
let fold_noise_pa = sqrt(noise3.s_fold_rf) * 1e12
let fold_noise_low_pa = sqrt(noise3.s_fold[40]) * 1e12
echo "code_noise_uv = $&code_noise_uv"
echo "after_quad_uv = $&after_quad_uv"
echo "ahead_of_quad_uv = $&ahead_of_quad_uv"
echo "fold_noise_pa = $&fold_noise_pa"
echo "fold_noise_100k_pa = $&fold_noise_low_pa"
.endc
.end
