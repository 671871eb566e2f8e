* eis_dac full scale on eis_bias for the model

* supply and bias
vdd vdd 0 {vdd}
iref bref 0 10u
xbsd bref bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
xbso ibias bref vdd vdd sg13_lv_pmos w=5u l=1u ng=2
vpd pd 0 0

* selects, code 0 first
vrow0 row0 0 {vdd}
vrow1 row1 0 0
vrow2 row2 0 0
vrow3 row3 0 0
vrow4 row4 0 0
vrow5 row5 0 0
vrow6 row6 0 0
vrow7 row7 0 0
vcol0 col0 0 {vdd}
vcol1 col1 0 0
vcol2 col2 0 0
vcol3 col3 0 0
vcol4 col4 0 0
vcol5 col5 0 0
vcol6 col6 0 0
vcol7 col7 0 0
vswap swap 0 0

xbias vdd 0 ibias pd ib_mix ib_if ib_comp ib_dac vg_rf vg_lo eis_bias
xdut vdd 0 ib_dac row0 row1 row2 row3 row4 row5 row6 row7
+ col0 col1 col2 col3 col4 col5 col6 col7 swap out zero eis_dac
xlmx ib_mix ib_mix 0 0 sg13_lv_nmos w=5u l=1u ng=2
xlif ib_if ib_if 0 0 sg13_lv_nmos w=5u l=1u ng=2
xlcp ib_comp ib_comp 0 0 sg13_lv_nmos w=5u l=1u ng=2

* comparator reference capacitors
cout out 0 0.2p
czero zero 0 0.2p

.control
set num_threads=1

* read codes 0 and 63
op
let code0 = v(out) - v(zero)
let high = v(vdd)
set code0_v = "$&code0"
alter vrow0 dc=0
alter vcol0 dc=0
alter vrow7 dc=$&high
alter vcol7 dc=$&high
op
let code63 = v(out) - v(zero)
let dac_full_scale_mv = 64*(code63 - $code0_v)/63*1e3
let dac_code0_mv = $code0_v*1e3
echo "dac_full_scale_mv = $&dac_full_scale_mv"
echo "dac_code0_mv = $&dac_code0_mv"
.endc
.end
