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
* (about 0.25 V at its gates). tb/records.py then keeps the noise of the quad and what follows
* it as it is, and takes the noise of every source ahead of the quad near 400 MHz, where the
* switching quad brings it down from.
blop xmixer.lop 0 v = v(vg_lo) - 0.25
blon xmixer.lon 0 v = v(vg_lo) + 0.25

* Test current across the folded nodes, silent and without bias
ifold xmixer.fp xmixer.fn dc 0 ac 1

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

* Read the transimpedance from the folded nodes to the ladder
ac dec 20 1k 1g
let h_ladder = mag(v(lpf_p) - v(lpf_n))
wrdata h_ladder.txt h_ladder

* Write each source's noise at the ladder in the frozen state
noise v(lpf_p, lpf_n) vrf dec 20 1k 1g 1
setplot previous
set filetype=ascii
write noise_spectra.raw
let cds = 4 * sin(pi * frequency * 1e-6)^2
let total = integ(onoise_spectrum^2 * cds)
let frozen_noise_uv = sqrt(total[length(total) - 1]) * 1e6
echo "frozen_noise_uv = $&frozen_noise_uv"
.endc
.end
