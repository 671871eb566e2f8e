* az_loop auto-zero loop gain of both comparator stages
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* bias from a PMOS mirror
vbias_supply vddb 0 {vdd}
iref pref 0 10u
xref pref pref vddb vddb sg13_lv_pmos w=4e-6 l=1e-6 ng=1
xmir ib_comp pref vddb vddb sg13_lv_pmos w=4e-6 l=1e-6 ng=1

* ladder outputs and DAC at their auto-zero levels
vladder_p lp 0 0.25
vladder_n ln 0 0.25
rladder_p lp sig_p 30k
rladder_n ln sig_n 30k
cladder_p sig_p 0 13p
cladder_n sig_n 0 13p
rdac dac 0 5k
rzero zero 0 5k

* controls
vaz1 az1 0 0
vaz2 az2 0 {vdd}
vstrobe strobe 0 0
vpd pd 0 0

xdut vdd 0 sig_p sig_n dac zero az1 az2 strobe pd ib_comp cmp eis_comp
ccmp cmp 0 10f

* break each loop in a copy of the cell's own auto-zero gate
* The cell's gate is held open by its az line while the copy, sized exactly
* like it, closes the loop through the probe.
vinj1a f1a xdut.d1a dc 0 ac 0
vinj1b f1b xdut.d1b dc 0 ac 0
iinj1a 0 f1a dc 0 ac 0
iinj1b 0 f1b dc 0 ac 0
vrep1n on1 0 {vdd}
vrep1p off1 0 0
xr1a_n f1a on1 xdut.ga 0 sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1
xr1a_p f1a off1 xdut.ga vdd sg13_lv_pmos w=8e-6 l=0.13e-6 ng=2
xr1b_n f1b on1 xdut.gb 0 sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1
xr1b_p f1b off1 xdut.gb vdd sg13_lv_pmos w=8e-6 l=0.13e-6 ng=2

vinj2a f2a xdut.d2a dc 0 ac 0
vinj2b f2b xdut.d2b dc 0 ac 0
iinj2a 0 f2a dc 0 ac 0
iinj2b 0 f2b dc 0 ac 0
vrep2n on2 0 0
vrep2p off2 0 {vdd}
xr2a_n f2a on2 xdut.g2a 0 sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xr2a_p f2a off2 xdut.g2a vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1
xr2b_n f2b on2 xdut.g2b 0 sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xr2b_p f2b off2 xdut.g2b vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1

.control
* operating point at auto-zero
op
let vdd_value = v(vdd)
echo "v_gate1 = $&v(xdut.ga)"
echo "v_tail1 = $&v(xdut.t1)"
echo "v_gate2 = $&v(xdut.g2a)"
echo "v_tail2 = $&v(xdut.t2)"
echo "v_latch_in = $&v(xdut.d3a)"
let idd_ua = -i(vsupply)*1e6
echo "idd_ua = $&idd_ua"

* measure stage 1, stage 2 in its own auto-zero
echo "stage 1: voltage injection"
alter vinj1a acmag = 1
alter vinj1b acmag = 1
alter vinj1b acphase = 180
ac dec 40 100 10g
let tv = -v(xdut.d1a)/v(f1a)
echo "stage 1: current injection"
alter vinj1a acmag = 0
alter vinj1b acmag = 0
alter iinj1a acmag = 1
alter iinj1b acmag = 1
alter iinj1b acphase = 180
ac dec 40 100 10g
let ti = i(vinj1a)/(1 - i(vinj1a))
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(tloop)
let tphase = cph(tloop)*180/pi
meas ac ugf1 when tmag=0 fall=1
meas ac phase1 find tphase at=ugf1
let pm1 = 180 + phase1
let gain1 = abs(tloop[0])
let ugf1_mhz = ugf1/1e6
echo "pm_deg = $&pm1"
echo "gain1 = $&gain1"
echo "ugf1_mhz = $&ugf1_mhz"
alter iinj1a acmag = 0
alter iinj1b acmag = 0

* measure stage 2, stage 1 in its own auto-zero
alter vaz1 dc = $&op1.vdd_value
alter vaz2 dc = 0
alter vrep1n dc = 0
alter vrep1p dc = $&op1.vdd_value
alter vrep2n dc = $&op1.vdd_value
alter vrep2p dc = 0
echo "stage 2: voltage injection"
alter vinj2a acmag = 1
alter vinj2b acmag = 1
alter vinj2b acphase = 180
ac dec 40 100 10g
let tv = -v(xdut.d2a)/v(f2a)
echo "stage 2: current injection"
alter vinj2a acmag = 0
alter vinj2b acmag = 0
alter iinj2a acmag = 1
alter iinj2b acmag = 1
alter iinj2b acphase = 180
ac dec 40 100 10g
let ti = i(vinj2a)/(1 - i(vinj2a))
let tloop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = db(tloop)
let tphase = cph(tloop)*180/pi
meas ac ugf2 when tmag=0 fall=1
meas ac phase2 find tphase at=ugf2
let pm2 = 180 + phase2
let gain2 = abs(tloop[0])
let ugf2_mhz = ugf2/1e6
echo "pm_deg = $&pm2"
echo "gain2 = $&gain2"
echo "ugf2_mhz = $&ugf2_mhz"
.endc
.end
