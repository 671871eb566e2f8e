* eis_ifamp two-stage PMOS IF amplifier
.subckt eis_ifamp vdd vss in_p in_n pd ib_if out_p out_n

* power-down inverter and buffer, minimum size
xinvpdn pd_b pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvpdp pd_b pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xbufpdn pd_on pd_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xbufpdp pd_on pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* input diode and 1:1 copy into the PMOS diode
* Use L = 4 um because the copy's drain sits 0.1 to 0.3 V above the diode.
* At L = 1 um the copy ran 14% high.
xbiasdio ib_if ib_if vss vss sg13_lv_nmos w=2.5u l=4u ng=1
xbiasmir pbias ib_if vss vss sg13_lv_nmos w=2.5u l=4u ng=1

* PMOS diode, 10 uA in one finger at 2 uA a square
* Tails and diode are kept at L = 0.5 um so that pbias carries little gate
* capacitance and settles quickly after power-down. Longer tails slowed the
* auto-zero settling at ss and -40 C.
xtaildio pbias pbias vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1

* power-down pulls
xoffib ib_if pd_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoffpb pbias pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* first stage tail, 60 uA in six copies of the diode finger
xtail1 tail1 pbias vdd vdd sg13_lv_pmos w=15u l=0.5u ng=6

* first pair at 0.5 uA a square, wells on the sources
* This keeps the sources near 0.83 V over a 0.3 V input at ss and -40 C,
* which leaves the tail 0.26 V.
xin1p mid_n in_p tail1 tail1 sg13_lv_pmos w=30u l=0.5u ng=4
xin1n mid_p in_n tail1 tail1 sg13_lv_pmos w=30u l=0.5u ng=4

* first loads, 8.3 kohm for a 0.25 V drop at 30 uA
xload1p mid_p vss vss rppd w=2u l=64u b=0
xload1n mid_n vss vss rppd w=2u l=64u b=0

* first tail pull-down
xoff1 tail1 pd_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* second stage tail, 170 uA in 17 copies of the diode finger
* Most of the current goes here because this stage's load is also the series
* resistance of the ladder's first section. A low value lets the ladder
* bypass settle the offset quickly.
xtail2 tail2 pbias vdd vdd sg13_lv_pmos w=42.5u l=0.5u ng=17

* second pair at 1 uA a square for range at the output
xin2p out_n mid_p tail2 tail2 sg13_lv_pmos w=42.5u l=0.5u ng=4
xin2n out_p mid_n tail2 tail2 sg13_lv_pmos w=42.5u l=0.5u ng=4

* second loads, 3.2 kohm for a 0.27 V drop at 85 uA
xload2p out_p vss vss rppd w=2u l=24.4u b=0
xload2n out_n vss vss rppd w=2u l=24.4u b=0

* second tail pull-down
xoff2 tail2 pd_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1

.ends eis_ifamp
