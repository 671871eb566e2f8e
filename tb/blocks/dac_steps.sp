* dac_steps full scale, step size and settling of the string DAC
.option method=gear reltol=1e-4
.param tr = 0.1n

vsupply vdd 0 {vdd}

* string current from a PMOS mirror, off after 3200 ns
vref_supply vddr 0 {vdd}
vbias_supply vddb 0 {vdd}
iref pref 0 pwl(0 4u 3200n 4u {3200n+tr} 0)
xref pref pref vddr vddr sg13_lv_pmos w=2e-6 l=2e-6 ng=1
xmir ib_dac pref vddb vddr sg13_lv_pmos w=2e-6 l=2e-6 ng=1

* select lines from the sequencer
* Code 0 until 200 ns, then 32 (the first trial), 31 at 400 ns, 0 at 600 ns,
* then every code from 0 to 63 for 40 ns each from 640 ns, then all lines low.
vrow0 row0 0 pwl(0n {vdd} 200n {vdd} 200.1n 0 600n 0 600.1n {vdd} 960n {vdd} 960.1n 0)
vrow1 row1 0 pwl(0n 0 960n 0 960.1n {vdd} 1280n {vdd} 1280.1n 0)
vrow2 row2 0 pwl(0n 0 1280n 0 1280.1n {vdd} 1600n {vdd} 1600.1n 0)
vrow3 row3 0 pwl(0n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0 1600n 0 1600.1n {vdd} 1920n {vdd} 
+ 1920.1n 0)
vrow4 row4 0 pwl(0n 0 200n 0 200.1n {vdd} 400n {vdd} 400.1n 0 1920n 0 1920.1n {vdd} 2240n {vdd} 
+ 2240.1n 0)
vrow5 row5 0 pwl(0n 0 2240n 0 2240.1n {vdd} 2560n {vdd} 2560.1n 0)
vrow6 row6 0 pwl(0n 0 2560n 0 2560.1n {vdd} 2880n {vdd} 2880.1n 0)
vrow7 row7 0 pwl(0n 0 2880n 0 2880.1n {vdd} 3200n {vdd} 3200.1n 0)
vcol0 col0 0 pwl(0n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd} 680n {vdd} 680.1n 0 960n 0 
+ 960.1n {vdd} 1000n {vdd} 1000.1n 0 1280n 0 1280.1n {vdd} 1320n {vdd} 1320.1n 0 1600n 0 
+ 1600.1n {vdd} 1640n {vdd} 1640.1n 0 1920n 0 1920.1n {vdd} 1960n {vdd} 1960.1n 0 2240n 0 
+ 2240.1n {vdd} 2280n {vdd} 2280.1n 0 2560n 0 2560.1n {vdd} 2600n {vdd} 2600.1n 0 2880n 0 
+ 2880.1n {vdd} 2920n {vdd} 2920.1n 0)
vcol1 col1 0 pwl(0n 0 680n 0 680.1n {vdd} 720n {vdd} 720.1n 0 1000n 0 1000.1n {vdd} 1040n {vdd} 
+ 1040.1n 0 1320n 0 1320.1n {vdd} 1360n {vdd} 1360.1n 0 1640n 0 1640.1n {vdd} 1680n {vdd} 
+ 1680.1n 0 1960n 0 1960.1n {vdd} 2000n {vdd} 2000.1n 0 2280n 0 2280.1n {vdd} 2320n {vdd} 
+ 2320.1n 0 2600n 0 2600.1n {vdd} 2640n {vdd} 2640.1n 0 2920n 0 2920.1n {vdd} 2960n {vdd} 
+ 2960.1n 0)
vcol2 col2 0 pwl(0n 0 720n 0 720.1n {vdd} 760n {vdd} 760.1n 0 1040n 0 1040.1n {vdd} 1080n {vdd} 
+ 1080.1n 0 1360n 0 1360.1n {vdd} 1400n {vdd} 1400.1n 0 1680n 0 1680.1n {vdd} 1720n {vdd} 
+ 1720.1n 0 2000n 0 2000.1n {vdd} 2040n {vdd} 2040.1n 0 2320n 0 2320.1n {vdd} 2360n {vdd} 
+ 2360.1n 0 2640n 0 2640.1n {vdd} 2680n {vdd} 2680.1n 0 2960n 0 2960.1n {vdd} 3000n {vdd} 
+ 3000.1n 0)
vcol3 col3 0 pwl(0n 0 760n 0 760.1n {vdd} 800n {vdd} 800.1n 0 1080n 0 1080.1n {vdd} 1120n {vdd} 
+ 1120.1n 0 1400n 0 1400.1n {vdd} 1440n {vdd} 1440.1n 0 1720n 0 1720.1n {vdd} 1760n {vdd} 
+ 1760.1n 0 2040n 0 2040.1n {vdd} 2080n {vdd} 2080.1n 0 2360n 0 2360.1n {vdd} 2400n {vdd} 
+ 2400.1n 0 2680n 0 2680.1n {vdd} 2720n {vdd} 2720.1n 0 3000n 0 3000.1n {vdd} 3040n {vdd} 
+ 3040.1n 0)
vcol4 col4 0 pwl(0n 0 800n 0 800.1n {vdd} 840n {vdd} 840.1n 0 1120n 0 1120.1n {vdd} 1160n {vdd} 
+ 1160.1n 0 1440n 0 1440.1n {vdd} 1480n {vdd} 1480.1n 0 1760n 0 1760.1n {vdd} 1800n {vdd} 
+ 1800.1n 0 2080n 0 2080.1n {vdd} 2120n {vdd} 2120.1n 0 2400n 0 2400.1n {vdd} 2440n {vdd} 
+ 2440.1n 0 2720n 0 2720.1n {vdd} 2760n {vdd} 2760.1n 0 3040n 0 3040.1n {vdd} 3080n {vdd} 
+ 3080.1n 0)
vcol5 col5 0 pwl(0n 0 840n 0 840.1n {vdd} 880n {vdd} 880.1n 0 1160n 0 1160.1n {vdd} 1200n {vdd} 
+ 1200.1n 0 1480n 0 1480.1n {vdd} 1520n {vdd} 1520.1n 0 1800n 0 1800.1n {vdd} 1840n {vdd} 
+ 1840.1n 0 2120n 0 2120.1n {vdd} 2160n {vdd} 2160.1n 0 2440n 0 2440.1n {vdd} 2480n {vdd} 
+ 2480.1n 0 2760n 0 2760.1n {vdd} 2800n {vdd} 2800.1n 0 3080n 0 3080.1n {vdd} 3120n {vdd} 
+ 3120.1n 0)
vcol6 col6 0 pwl(0n 0 880n 0 880.1n {vdd} 920n {vdd} 920.1n 0 1200n 0 1200.1n {vdd} 1240n {vdd} 
+ 1240.1n 0 1520n 0 1520.1n {vdd} 1560n {vdd} 1560.1n 0 1840n 0 1840.1n {vdd} 1880n {vdd} 
+ 1880.1n 0 2160n 0 2160.1n {vdd} 2200n {vdd} 2200.1n 0 2480n 0 2480.1n {vdd} 2520n {vdd} 
+ 2520.1n 0 2800n 0 2800.1n {vdd} 2840n {vdd} 2840.1n 0 3120n 0 3120.1n {vdd} 3160n {vdd} 
+ 3160.1n 0)
vcol7 col7 0 pwl(0n 0 400n 0 400.1n {vdd} 600n {vdd} 600.1n 0 920n 0 920.1n {vdd} 960n {vdd} 
+ 960.1n 0 1240n 0 1240.1n {vdd} 1280n {vdd} 1280.1n 0 1560n 0 1560.1n {vdd} 1600n {vdd} 
+ 1600.1n 0 1880n 0 1880.1n {vdd} 1920n {vdd} 1920.1n 0 2200n 0 2200.1n {vdd} 2240n {vdd} 
+ 2240.1n 0 2520n 0 2520.1n {vdd} 2560n {vdd} 2560.1n 0 2840n 0 2840.1n {vdd} 2880n {vdd} 
+ 2880.1n 0 3160n 0 3160.1n {vdd} 3200n {vdd} 3200.1n 0)

* Power mode, crossbar straight
vswap swap 0 0

xdut vdd 0 ib_dac row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 swap out zero eis_dac

* reference capacitor of the comparator on each output
cout out 0 0.2p
czero zero 0 0.2p

.control
save v(out) v(zero) v(ib_dac) i(vsupply) i(vbias_supply)
tran 0.5n 3400n

* sample every code at the end of its 40 ns slot
echo "reading 64 codes"
let level = vector(64)
let k = 0
while k < 64
  let t_sample = 640n + (k + 1)*40n - 1n
  meas tran tap_v find v(out) at=$&t_sample
  let level[k] = tap_v
  let k = k + 1
end

* full scale is 64 times the mean code step at out, codes 0 to 63
let lsb = (level[63] - level[0])/63
let full_scale_mv = 64*lsb*1e3
let step = level[1,63] - level[0,62]
let min_step_mv = vecmin(step)*1e3
let max_step_mv = vecmax(step)*1e3
let dnl = abs(step/lsb - 1)
let dnl_max = vecmax(dnl)
let zero_offset_mv = (level[0] - 0)*1e3
echo "full_scale_mv = $&full_scale_mv"
echo "min_step_mv = $&min_step_mv"
echo "max_step_mv = $&max_step_mv"
echo "dnl_max = $&dnl_max"
echo "code0_mv = $&zero_offset_mv"

* settle to a quarter code after the MSB step and the major carry
let quarter = lsb/4
meas tran final_msb find v(out) at=399n
let error_msb = abs(v(out) - final_msb)
meas tran t_msb when error_msb=$&quarter cross=last from=200n to=399n
let settle_ns = (t_msb - 200n)*1e9
meas tran final_carry find v(out) at=599n
let error_carry = abs(v(out) - final_carry)
meas tran t_carry when error_carry=$&quarter cross=last from=400n to=599n
let settle_carry_ns = (t_carry - 400n)*1e9
meas tran out_strobe find v(out) at=240n
let strobe_error_codes = abs(out_strobe - final_msb)/lsb
echo "settle_ns = $&settle_ns"
echo "settle_carry_ns = $&settle_carry_ns"
echo "strobe_error_codes = $&strobe_error_codes"

* supply and string current while a code is held, then in power-down
meas tran idd_hold avg i(vsupply) from=300n to=399n
meas tran ib_hold avg i(vbias_supply) from=300n to=399n
meas tran idd_off avg i(vsupply) from=3300n to=3400n
let idd_ua = -idd_hold*1e6
let ib_dac_ua = -ib_hold*1e6
let idd_pd_ua = -idd_off*1e6
echo "idd_ua = $&idd_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
