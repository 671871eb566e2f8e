* eis_mixer folded Gilbert multiplier
.subckt eis_mixer vdd vss rf_in ref_p ref_n rf_short pd ib_mix vg_rf vg_lo out_p out_n

* control inverters
xpdn1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdp1 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdn2 pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdp2 pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xrsn1 rsb rf_short vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrsp1 rsb rf_short vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xrsn2 rsi rsb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrsp2 rsi rsb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* input switch
* Each shunt switch matches the series switch plus the 25 ohm line, so the
* RF gates see the same source impedance in auto-zero and in measurement.
xsser rf_in rsb ina vss sg13_lv_nmos w=20u l=0.13u ng=4
xssha ina rsi vss vss sg13_lv_nmos w=10u l=0.13u ng=2
xsshb inb vdd vss vss sg13_lv_nmos w=10u l=0.13u ng=2

* RF coupling and gate bias
* 1 pF against 20 kohm puts the high-pass near 8 MHz and lets the gates
* settle within auto-zero.
xcca1 g1 ina cap_cmim w=25.8u l=25.8u
xccb1 g2 inb cap_cmim w=25.8u l=25.8u
xrba g1 vg_rf vss rhigh w=0.5u l=7.2u b=0
xrbb g2 vg_rf vss rhigh w=0.5u l=7.2u b=0

* transconductor pair
* 160 uA each at 5 uA/um sits near gm/ID of 15 at 27 C. Each carries
* about 2.6 times its quad output current to reach 14 dB with a 0.3 V load drop.
* At 32 um in 2 um fingers each side runs at exactly the 5 uA/um of its
* one-finger vg_rf replicas.
xm1 fp g1 tail vss sg13_lv_nmos w=32u l=0.2u ng=16
xm2 fn g2 tail vss sg13_lv_nmos w=32u l=0.2u ng=16

* mirror tree
* The output common mode is the fold current less the transconductor current,
* so an error in either is multiplied by 3.5, and the tail, the fold reference and the ib_mix diode all see
* the tail's drain voltage through transconductor replicas.
* The tail keeps 32 fingers because it copies the one-finger diode 32 times.
xmndc ib_mix vg_rf ndiode vss sg13_lv_nmos w=2u l=0.2u ng=1
xmnd ndiode ib_mix vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmnt tail ib_mix vss vss sg13_lv_nmos w=64u l=0.5u ng=32
xmnc pfold vg_rf nfold vss sg13_lv_nmos w=6u l=0.2u ng=3
xmnf nfold ib_mix vss vss sg13_lv_nmos w=6u l=0.5u ng=3

* fold sources
* A quad replica on vg_lo holds the reference drain at the folded-node
* level, so the fold sources and their reference share one drain voltage.
* Each fold source is seven copies of the 5 um reference finger. L = 0.25 um at
* the W/L of 42/0.3 takes a sixth off the drain capacitance on the folded node,
* which keeps its pole above 2.1 GHz at fast_hot once extracted.
xmqr pfold vg_lo pdrain vdd sg13_lv_pmos w=12u l=0.13u ng=3
xmpd pdrain pfold vdd vdd sg13_lv_pmos w=5u l=0.25u ng=1
xmf1 fp pfold vdd vdd sg13_lv_pmos w=35u l=0.25u ng=7
xmf2 fn pfold vdd vdd sg13_lv_pmos w=35u l=0.25u ng=7

* reference coupling and LO bias
xcrp lop ref_p cap_cmim w=18.3u l=18.3u
xcrn lon ref_n cap_cmim w=18.3u l=18.3u
xrlp lop vg_lo vss rhigh w=0.5u l=7.2u b=0
xrln lon vg_lo vss rhigh w=0.5u l=7.2u b=0

* switching quad
* The quad carrying fn to out_p on the low half of ref_n gives a positive
* out_p - out_n for an in-phase tone. Each device is two units of two 4 um
* fingers, so the folded node sits on the middle diffusion of every unit.
xq1 out_p lop fp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xq2 out_n lon fp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xq3 out_p lon fn vdd sg13_lv_pmos w=16u l=0.13u ng=4
xq4 out_n lop fn vdd sg13_lv_pmos w=16u l=0.13u ng=4

* loads
xrlda out_p vss vss rppd w=1u l=19.2u b=0
xrldb out_n vss vss rppd w=1u l=19.2u b=0

* output pole
* 2.4 pF a side and 1.5 pF across put the differential pole near 7.5 MHz
* and the common-mode pole near 15 MHz.
xcop1 out_p vss cap_cmim w=28.3u l=28.3u
xcop2 out_p vss cap_cmim w=28.3u l=28.3u
xcon1 out_n vss cap_cmim w=28.3u l=28.3u
xcon2 out_n vss cap_cmim w=28.3u l=28.3u
xcd1 out_p out_n cap_cmim w=22.4u l=22.4u
xcd2 out_n out_p cap_cmim w=22.4u l=22.4u

* power-down pulls
xpdm ib_mix pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdf pfold pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpdfp fp pdi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpdfn fn pdi vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends
