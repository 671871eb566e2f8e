* eis_ifamp and eis_lpf gain and poles for the model

* supplies and bias
vdd vdd 0 {vdd}
iref bref 0 10u
xbrefdio bref bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbrefout ib bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
vpd pd 0 0
vbyp byp 0 0

* mixer-like source, 3.5 kohm of rppd a side from 0.3 V
vcm cm 0 0.3
vdiff dp 0 dc 0 ac 1
ep sp cm dp 0 0.5
en sn cm dp 0 -0.5
xrsp sp inp 0 rppd w=2u l=27u b=0
xrsn sn inn 0 rppd w=2u l=27u b=0

* amplifier, ladder and comparator capacitors
xamp vdd 0 inp inn pd ib ifp ifn eis_ifamp
xlpf vdd 0 ifp ifn byp outp outn eis_lpf
xcsp outp 0 cap_cmim w=11.5u l=11.5u
xcsn outn 0 cap_cmim w=11.5u l=11.5u

.option method=gear reltol=1e-4
.control
set num_threads=1
save outp outn

* read the response at 1 kHz and at 1 MHz
ac dec 1 1k 1meg
let response = v(outp) - v(outn)
let ifamp_gain_db = db(response[0])
echo "ifamp_gain_db = $&ifamp_gain_db"

* fit two real poles, 1/h = 1 + a s + b s^2, at 1 MHz
let w = 2*pi*frequency[3]
let inverse = response[0]/response[3]
let a = imag(inverse)/real(w)
let b = (1 - real(inverse))/real(w*w)
let root = sqrt(a*a - 4*b)
let ladder_pole1_mhz = (a + root)/(2*b)/(2*pi*1e6)
let ladder_pole2_mhz = (a - root)/(2*b)/(2*pi*1e6)
echo "ladder_pole1_mhz = $&ladder_pole1_mhz"
echo "ladder_pole2_mhz = $&ladder_pole2_mhz"
.endc
.end
