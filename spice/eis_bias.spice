* eis_bias current mirrors and gate bias
.subckt eis_bias vdd vss ibias pd ib_mix ib_if ib_comp ib_dac vg_rf vg_lo

* control inverters
xpdn1 pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdp1 pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdn2 pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdp2 pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* input switch
xsin ibias pdb nref vss sg13_lv_nmos w=2u l=0.13u ng=1
xsip ibias pdi nref vdd sg13_lv_pmos w=4u l=0.13u ng=2

* input mirror
* Self-cascoded pairs hold both lower devices at one drain voltage, since the
* turnaround drain swings with vdd and the corner.
xmn0c nref nref nsrc0 vss sg13_lv_nmos w=8u l=0.5u ng=4
xmn0 nsrc0 nref vss vss sg13_lv_nmos w=4u l=2u ng=2
xmn1c pref nref nsrc1 vss sg13_lv_nmos w=4u l=0.5u ng=2
xmn1 nsrc1 nref vss vss sg13_lv_nmos w=2u l=2u ng=1
xmp0 pref pref vdd vdd sg13_lv_pmos w=2.5u l=2u ng=5

* current outputs
xmpm ib_mix pref vdd vdd sg13_lv_pmos w=5u l=2u ng=10
xmpi ib_if pref vdd vdd sg13_lv_pmos w=5u l=2u ng=10
xmpc ib_comp pref vdd vdd sg13_lv_pmos w=5u l=2u ng=10
xmpd ib_dac pref vdd vdd sg13_lv_pmos w=2u l=2u ng=4

* transconductor gate bias
* A replica of the transconductor at its 5 uA/um over 0.17 V of rppd tracks
* the gate-source voltage, so the tail keeps its drop. It runs at 40 uA, because
* vg_rf charges both RF coupling capacitors after power-down and must settle
* inside the ladder-bypass phase at slow_cold.
xmpr vg_rf pref vdd vdd sg13_lv_pmos w=20u l=2u ng=40
xmnr vg_rf vg_rf rtail vss sg13_lv_nmos w=8u l=0.2u ng=4
xrrt rtail vss vss rppd w=2u l=32.5u b=0

* LO common mode
* vg_lo sits one quad gate-source voltage below vdd - 0.45 V, so the folded
* node, and with it the fold sources' drop, follows vdd.
xslo lotop pdi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xrlo1 lotop lomid vss rppd w=0.5u l=67u b=0
xrlo2 lomid loq vss rppd w=0.5u l=67u b=0
xmql vg_lo vg_lo loq vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnl vg_lo nref vss vss sg13_lv_nmos w=2u l=2u ng=1

* power-down pulls
xpdn nref pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdp pref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xpdr vg_rf pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdl vg_lo pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
