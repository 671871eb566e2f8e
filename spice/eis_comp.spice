* eis_comp auto-zeroed two-stage comparator
.subckt eis_comp vdd vss sig_p sig_n dac zero az1 az2 strobe pd ib_comp cmp

* control input inverters
xpd_n pdb pd vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xpd_p pdb pd vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xpd2_n pdi pdb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xpd2_p pdi pdb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xaz1_n az1b az1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xaz1_p az1b az1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xaz2_n az2b az2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xaz2_p az2b az2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xst_n strobeb strobe vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xst_p strobeb strobe vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1

* close the auto-zero switches on az or pd
* Power-down closes them too, so the floating gates are tied to their drains at vdd.
xon1_n1 on1 az1b n_on1 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xon1_n2 n_on1 pdb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xon1_p1 on1 az1b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xon1_p2 on1 pdb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xoff1_n off1 on1 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xoff1_p off1 on1 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xon2_n1 on2 az2b n_on2 vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xon2_n2 n_on2 pdb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xon2_p1 on2 az2b vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xon2_p2 on2 pdb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xoff2_n off2 on2 vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xoff2_p off2 on2 vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1

* gate strobe with pd
xclk_n1 clk strobeb vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xclk_n2 clk pdi vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xclk_p1 clk strobeb n_clk vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=2
xclk_p2 n_clk pdi vdd vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=2

* bias diode and power-down pull
* W/L 8 keeps 1.25 uA a square, so the tails stay saturated on 0.2 V
xbias ib_comp ib_comp vss vss sg13_lv_nmos w=8e-6 l=1e-6 ng=2
xbias_pd ib_comp pdi vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1

* bleed bias, 5 uA into a five-finger PMOS diode, four fingers a side
xbleed_n n_bleed ib_comp vss vss sg13_lv_nmos w=4e-6 l=1e-6 ng=1
xbleed_s pbleed pdb n_bleed vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xbleed_d pbleed pbleed vdd vdd sg13_lv_pmos w=5e-6 l=2e-6 ng=5
xbleed_pd pbleed pdb vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1

* input capacitors
* The sign is set here: ga sees sig_p and zero, gb sees sig_n and dac.
xcs_a ga sig_p cap_cmim w=11.5e-6 l=11.5e-6
xcr_a ga zero cap_cmim w=11.5e-6 l=11.5e-6
xcs_b gb sig_n cap_cmim w=11.5e-6 l=11.5e-6
xcr_b gb dac cap_cmim w=11.5e-6 l=11.5e-6

* first gain stage
* The input pair stays small because its gate and overlap capacitance divide the
* signal at ga and gb. A PMOS bleed carries 4 of the 10 uA a side, so the rppd
* load can be larger for the same 0.5 V drop and the gain stays above 7 at 125 C.
* Each tail has a switch in series, because a lone tail leaks about 0.7 uA
* at 125 C in power-down.
xm1a d1a ga t1 vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4
xm1b d1b gb t1 vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4
xr1a vdd d1a vss rppd w=0.5e-6 l=168e-6 b=0
xr1b vdd d1b vss rppd w=0.5e-6 l=168e-6 b=0
xb1a d1a pbleed vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=4
xb1b d1b pbleed vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=4
xt1 n_t1 ib_comp vss vss sg13_lv_nmos w=16e-6 l=1e-6 ng=4
xt1_s t1 pdb n_t1 vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2

* first auto-zero switches
* The PMOS carries the switch at 1.08 V, where the node sits near 0.6 V.
xs1a_n d1a on1 ga vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1
xs1a_p d1a off1 ga vdd sg13_lv_pmos w=8e-6 l=0.13e-6 ng=2
xs1b_n d1b on1 gb vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1
xs1b_p d1b off1 gb vdd sg13_lv_pmos w=8e-6 l=0.13e-6 ng=2

* coupling capacitors
* 0.4 pF keeps three quarters of the first stage output at g2a and g2b.
xcc_a g2a d1a cap_cmim w=16.3e-6 l=16.3e-6
xcc_b g2b d1b cap_cmim w=16.3e-6 l=16.3e-6

* second gain stage, sized like the first
xm2a d2a g2a t2 vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4
xm2b d2b g2b t2 vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4
xr2a vdd d2a vss rppd w=0.5e-6 l=168e-6 b=0
xr2b vdd d2b vss rppd w=0.5e-6 l=168e-6 b=0
xb2a d2a pbleed vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=4
xb2b d2b pbleed vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=4
xt2 n_t2 ib_comp vss vss sg13_lv_nmos w=16e-6 l=1e-6 ng=4
xt2_s t2 pdb n_t2 vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2

* second auto-zero switches
* Half the first stage's switches, because g2a and g2b carry a smaller capacitance.
xs2a_n d2a on2 g2a vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xs2a_p d2a off2 g2a vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1
xs2b_n d2b on2 g2b vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xs2b_p d2b off2 g2b vdd sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1

* third gain stage, coupled directly
* The StrongARM's own offset is near 8 mV sigma at fast_hot, where the two auto-zeroed
* stages give only 15 from the comparator input, so it alone took 0.5 mV there. This
* stage divides it by 7 more. It has no auto-zero and no floating gates, because at
* 125 C the switch leakage into a third floating gate shifted it by 1 to 4 mV within
* 3 us of overdrive.
xm3a d3a d2a t3 vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4
xm3b d3b d2b t3 vss sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4
xr3a vdd d3a vss rppd w=0.5e-6 l=168e-6 b=0
xr3b vdd d3b vss rppd w=0.5e-6 l=168e-6 b=0
xb3a d3a pbleed vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=4
xb3b d3b pbleed vdd vdd sg13_lv_pmos w=4e-6 l=2e-6 ng=4
xt3 n_t3 ib_comp vss vss sg13_lv_nmos w=16e-6 l=1e-6 ng=4
xt3_s t3 pdb n_t3 vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2

* StrongARM latch
* The third stage inverts, so d3b drives the a side and the decision keeps its sign.
xl_tail tl clk vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=2
xl_ina xa d3b tl vss sg13_lv_nmos w=4e-6 l=0.6e-6 ng=2
xl_inb xb d3a tl vss sg13_lv_nmos w=4e-6 l=0.6e-6 ng=2
xl_na oa ob xa vss sg13_lv_nmos w=2e-6 l=0.5e-6 ng=1
xl_nb ob oa xb vss sg13_lv_nmos w=2e-6 l=0.5e-6 ng=1
xl_pa oa ob vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1
xl_pb ob oa vdd vdd sg13_lv_pmos w=2e-6 l=0.5e-6 ng=1
xl_ra oa clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xl_rb ob clk vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xl_rxa xa clk vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1
xl_rxb xb clk vdd vdd sg13_lv_pmos w=0.5e-6 l=0.13e-6 ng=1

* equal inverters on both latch outputs
* A weak PMOS pulls their threshold low. Near balance both latch outputs dip
* to about 0.5 V before one wins, and a centred threshold let that dip glitch
* the SR latch.
xia_n sa oa vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xia_p sa oa vdd vdd sg13_lv_pmos w=0.3e-6 l=0.4e-6 ng=1
xib_n sb ob vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xib_p sb ob vdd vdd sg13_lv_pmos w=0.3e-6 l=0.4e-6 ng=1

* NOR SR latch, q set by sa, cleared by sb or pd
xqb_n1 qb sa vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xqb_n2 qb q vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xqb_p1 qb sa n_qb vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
xqb_p2 n_qb q vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
xq_n1 q sb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xq_n2 q qb vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xq_n3 q pdi vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xq_p1 q sb n_q1 vdd sg13_lv_pmos w=3e-6 l=0.13e-6 ng=1
xq_p2 n_q1 qb n_q2 vdd sg13_lv_pmos w=3e-6 l=0.13e-6 ng=1
xq_p3 n_q2 pdi vdd vdd sg13_lv_pmos w=3e-6 l=0.13e-6 ng=1

* output buffer
xb1_n qn q vss vss sg13_lv_nmos w=0.5e-6 l=0.13e-6 ng=1
xb1_p qn q vdd vdd sg13_lv_pmos w=1e-6 l=0.13e-6 ng=1
xb2_n cmp qn vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1
xb2_p cmp qn vdd vdd sg13_lv_pmos w=2e-6 l=0.13e-6 ng=1
.ends eis_comp
