* eis_lpf corner and settling behind eis_ifamp
.option method=gear reltol=1e-4

* supplies, the block on its own source
vamp vdda 0 {vdd}
vbench vdd 0 {vdd}

* bias currents from PMOS mirrors
iref bref 0 10u
xbrefdio bref bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbrefout ib bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
irefaz brefaz 0 pwl(0 0 40n 0 40.1n 10u)
xbrefdioaz brefaz brefaz vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbrefoutaz ibaz brefaz vdd vdd sg13_lv_pmos w=5u l=1u ng=2

* mixer-like source, 3.5 kohm of rppd a side from 0.3 V, 8 mV step at 100 ns
vcm cm 0 0.3
vdiff dp 0 dc 0 ac 1 pwl(0 0 100n 0 100.1n 8m)
ep sp cm dp 0 0.5
en sn cm dp 0 -0.5
xrsp sp inp 0 rppd w=2u l=27u b=0
xrsn sn inn 0 rppd w=2u l=27u b=0

* controls
vpd pd 0 0
vbyp byp 0 0

* amplifier, ladder and comparator capacitors
xamp vdda 0 inp inn pd ib ifp ifn eis_ifamp
xlpf vdda 0 ifp ifn byp outp outn eis_lpf
xcsp outp 0 cap_cmim w=11.5u l=11.5u
xcsn outn 0 cap_cmim w=11.5u l=11.5u

* second chain through power-up and auto-zero with a 10 mV input offset
* Power-down falls at 40 ns and the bypass at 520 ns, as in the sequence.
vdiffaz dpaz 0 10m
epaz spaz cm dpaz 0 0.5
enaz snaz cm dpaz 0 -0.5
xrazp spaz azinp 0 rppd w=2u l=27u b=0
xrazn snaz azinn 0 rppd w=2u l=27u b=0
vpdaz pdaz 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vbypaz bypaz 0 pwl(0 {vdd} 520n {vdd} 520.1n 0)
xampaz vdda 0 azinp azinn pdaz ibaz azifp azifn eis_ifamp
xlpfaz vdda 0 azifp azifn bypaz azoutp azoutn eis_lpf
xcsazp azoutp 0 cap_cmim w=11.5u l=11.5u
xcsazn azoutn 0 cap_cmim w=11.5u l=11.5u

* spare ladders to read the capacitance of each section
vtss vss 0 0
vlastin lastin 0 dc 0.25
vlastout lastout 0 dc 0.25 ac 1
vlastoutn lastoutn 0 dc 0.25
xlpflast vdda 0 lastin lastin vss lastout lastoutn eis_lpf
vfirstin firstin 0 dc 0.25 ac 1
vfirstinn firstinn 0 dc 0.25
vfirstout firstout 0 dc 0.25
xlpffirst vdda 0 firstin firstinn vss firstout firstout eis_lpf

.control
save v(outp) v(outn) v(azoutp) v(azoutn) i(vlastout) i(vfirstin)

* find the corner of amplifier and ladder
echo "lpf_ac: ac sweep"
ac dec 200 1k 100Meg
let vod = v(outp)-v(outn)
let mag = abs(vod)
let mag_db = db(vod)-db(mag[0])
meas ac corner find frequency when mag_db=-3.0103
let corner_mhz = corner/1e6
meas ac atten_20m find mag_db at=20e6
let atten_20mhz_db = -atten_20m
let gain_ac_db = db(mag[0])
print corner_mhz atten_20mhz_db gain_ac_db

* read the capacitance of each section
ac lin 1 100k 100k
let c_first_pf = abs(imag(i(vfirstin)))/(2*pi*100e3)*1e12
let c_last_pf = abs(imag(i(vlastout)))/(2*pi*100e3)*1e12
print c_first_pf c_last_pf

* settle a step at the amplifier input
echo "lpf_ac: step and auto-zero transient"
tran 0.5n 3u
let vod = v(outp)-v(outn)
meas tran vod_start find vod at=99n
meas tran vod_final find vod at=2.99u
let target = vod_final-(vod_final-vod_start)/256
meas tran t_settle when vod=target cross=last
let settle_ns = (t_settle-100.1n)*1e9
print settle_ns

* read the offset left unsettled at the end of auto-zero
let vaz = v(azoutp)-v(azoutn)
meas tran vaz_end find vaz at=680n
meas tran vaz_final find vaz at=2.99u
let az_residual_ppm = (vaz_final-vaz_end)/vaz_final*1e6
print az_residual_ppm
.endc
.end
