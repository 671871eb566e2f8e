* comp_decide auto-zero and half-code decisions
.option method=gear reltol=1e-4
.param tr = 0.1n
.param code = 1.39m
.param offset = 75m

vsupply vdd 0 {vdd}

* bias from a PMOS mirror, off in power-down
vbias_supply vddb 0 {vdd}
iref pref 0 pwl(0 0 40n 0 {40n+tr} 10u 9300n 10u {9300n+tr} 0)
xref pref pref vddb vddb sg13_lv_pmos w=4e-6 l=1e-6 ng=1
xmir ib_comp pref vddb vddb sg13_lv_pmos w=4e-6 l=1e-6 ng=1

* ladder outputs behind 30 kohm and 13 pF
* The differential input holds 150 mV of offset during auto-zero, then steps to
* 32.5 codes, +0.5 code and -0.5 code, each left 2 to 3 us to settle.
vladder_p lp 0 pwl(0 {0.25+offset} 720n {0.25+offset} {720n+tr} {0.25+offset+16.25*code}
+ 3900n {0.25+offset+16.25*code} {3900n+tr} {0.25+offset+0.25*code}
+ 7100n {0.25+offset+0.25*code} {7100n+tr} {0.25+offset-0.25*code})
vladder_n ln 0 pwl(0 {0.25-offset} 720n {0.25-offset} {720n+tr} {0.25-offset-16.25*code}
+ 3900n {0.25-offset-16.25*code} {3900n+tr} {0.25-offset-0.25*code}
+ 7100n {0.25-offset-0.25*code} {7100n+tr} {0.25-offset+0.25*code})
rladder_p lp sig_p 30k
rladder_n ln sig_n 30k
cladder_p sig_p 0 13p
cladder_n sig_n 0 13p

* DAC taps behind 5 kohm, trial codes 40 ns ahead of each strobe
vtap tap 0 pwl(0 0 3660n 0 {3660n+tr} {32*code} 3740n {32*code} {3740n+tr} {33*code}
+ 3820n {33*code} {3820n+tr} {32*code} 3920n {32*code} {3920n+tr} 0
+ 6860n 0 {6860n+tr} {code} 6940n {code} {6940n+tr} 0 7020n 0 {7020n+tr} {code}
+ 7100n {code} {7100n+tr} 0)
rdac tap dac 5k
rzero zero 0 5k

* sequencer controls, 100 ps edges
vpd pd 0 pwl(0 {vdd} 40n {vdd} {40n+tr} 0 9300n 0 {9300n+tr} {vdd})
vaz1 az1 0 pwl(0 {vdd} 680n {vdd} {680n+tr} 0)
vaz2 az2 0 pwl(0 {vdd} 700n {vdd} {700n+tr} 0)
vstrobe strobe 0 pwl(0 0
+ 3700n 0 {3700n+tr} {vdd} 3720n {vdd} {3720n+tr} 0
+ 3780n 0 {3780n+tr} {vdd} 3800n {vdd} {3800n+tr} 0
+ 3860n 0 {3860n+tr} {vdd} 3880n {vdd} {3880n+tr} 0
+ 6900n 0 {6900n+tr} {vdd} 6920n {vdd} {6920n+tr} 0
+ 6980n 0 {6980n+tr} {vdd} 7000n {vdd} {7000n+tr} 0
+ 7060n 0 {7060n+tr} {vdd} 7080n {vdd} {7080n+tr} 0
+ 9100n 0 {9100n+tr} {vdd} 9120n {vdd} {9120n+tr} 0
+ 9180n 0 {9180n+tr} {vdd} 9200n {vdd} {9200n+tr} 0)

xdut vdd 0 sig_p sig_n dac zero az1 az2 strobe pd ib_comp cmp eis_comp
ccmp cmp 0 10f

.control
save v(vdd) v(cmp) v(strobe) i(vsupply) v(sig_p) v(sig_n) v(dac) v(xdut.ga) v(xdut.gb)
tran 0.5n 9600n
let vdd_value = v(vdd)[0]
let half = vdd_value/2

* check each decision at the strobe's falling edge and 20 ns later
echo "checking decisions"
compose strobe_rise values 3700n 3780n 3860n 6900n 6980n 7060n 9100n 9180n
compose expected values 1 0 1 0 1 0 0 0
let errors = 0
let k = 0
while k < 8
  let t_sample = strobe_rise[k] + 20.05n
  meas tran cmp_edge find v(cmp) at=$&t_sample
  let t_hold = strobe_rise[k] + 39n
  meas tran cmp_hold find v(cmp) at=$&t_hold
  let bit = cmp_edge gt half
  let held = cmp_hold gt half
  if bit ne expected[k]
    let errors = errors + 1
    echo "strobe $&k wrong decision"
  end
  if held ne bit
    let errors = errors + 1
    echo "strobe $&k decision not held"
  end
  let k = k + 1
end
echo "errors = $&errors"

* delay from strobe rise to cmp for the three half-code transitions
meas tran d1 trig v(strobe) val=$&half rise=4 targ v(cmp) val=$&half fall=2
meas tran d2 trig v(strobe) val=$&half rise=5 targ v(cmp) val=$&half rise=3
meas tran d3 trig v(strobe) val=$&half rise=6 targ v(cmp) val=$&half fall=3
let delay_ns = max(d1, max(d2, d3))*1e9
echo "delay_ns = $&delay_ns"

* supply current over the search, and in power-down
meas tran idd_search avg i(vsupply) from=6860n to=7100n
meas tran idd_pd avg i(vsupply) from=9500n to=9600n
meas tran cmp_pd find v(cmp) at=9600n
let idd_ua = -idd_search*1e6
let idd_pd_ua = -idd_pd*1e6
echo "idd_ua = $&idd_ua"
echo "idd_pd_ua = $&idd_pd_ua"
echo "cmp_pd_v = $&cmp_pd"
.endc
.end
