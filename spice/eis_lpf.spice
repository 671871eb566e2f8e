* eis_lpf two-section RC ladder
.subckt eis_lpf vdd vss in_p in_n bypass out_p out_n

* bypass inverter and buffer, minimum size
xinvbyn byp_b bypass vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvbyp byp_b bypass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbufbyn byp_on byp_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufbyp byp_on byp_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* first section, 4 pF a side
* Its series resistance is the IF amplifier's second-stage load (about
* 3.2 kohm), so the section holds only its capacitor. A larger value lowers
* the second pole but slows the bypassed settling, which charges every
* capacitor through that load.
xc1p in_p vss cap_cmim w=51.6u l=51.6u
xc1n in_n vss cap_cmim w=51.6u l=51.6u

* second section, 4.5 kohm for a 1.5 MHz corner behind 3.2 kohm
xr2p in_p out_p vss rppd w=2u l=34.5u b=0
xr2n in_n out_n vss rppd w=2u l=34.5u b=0

* last capacitors, two 6.5 pF plates a side
* 13 pF keeps the DAC kick through the comparator capacitors under a
* quarter code.
xc2pa out_p vss cap_cmim w=66u l=66u
xc2pb out_p vss cap_cmim w=66u l=66u
xc2na out_n vss cap_cmim w=66u l=66u
xc2nb out_n vss cap_cmim w=66u l=66u

* bypass gates across the series resistors
* The ladder sits near 0.27 V, so the NMOS half carries the current. Its
* on-resistance stays under 0.3 kohm, a tenth of the amplifier's output
* resistance, at every corner.
xbyp2pn in_p byp_on out_p vss sg13_lv_nmos w=8u l=0.13u ng=4
xbyp2pp in_p byp_b out_p vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbyp2nn in_n byp_on out_n vss sg13_lv_nmos w=8u l=0.13u ng=4
xbyp2np in_n byp_b out_n vdd sg13_lv_pmos w=4u l=0.13u ng=2

.ends eis_lpf
