* An even dot operator in Magic's ext2spice form (hand-written for the probe tests):
* X0/X8 the pull-up (PIX, GIX), X7 the keeper, X2/X5 the extra NMOS on GIX/PIX.
.subckt wp_oe_gg_even_1 VSS VDD GIK PIK GKJ GIX PIX G
X0 a_338_100.t0 PIX.t0 a_721_510.t0 VDD.t0 sg13_lv_pmos w=0.75u l=0.13u
X1 G.t1 a_338_100.t4 VSS.t5 VSS.t4 sg13_lv_nmos w=0.3u l=0.13u
X2 VSS GIX.t0 a_585_100.t0 VSS sg13_lv_nmos w=0.9u l=0.13u
X3 a_449_100.t0 PIK.t0 a_338_100.t1 VSS sg13_lv_nmos w=0.9u l=0.13u
X4 a_585_100.t0 GKJ.t0 a_449_100.t0 VSS sg13_lv_nmos w=0.9u l=0.13u
X5 a_585_100.t1 PIX.t0 VSS VSS sg13_lv_nmos w=0.9u l=0.13u
X6 a_338_100.t3 GIK.t0 a_585_100.t1 VSS sg13_lv_nmos w=0.6u l=0.13u
X7 VDD.t3 G.t2 a_338_100.t2 VDD.t2 sg13_lv_pmos w=0.15u l=0.13u
X8 a_721_510.t0 GIX.t0 VDD.t1 VDD.t0 sg13_lv_pmos w=0.75u l=0.13u
X9 G.t0 a_338_100.t4 VDD.t3 VDD.t2 sg13_lv_pmos w=0.6u l=0.13u
R0 G G.t2 15.4
R1 VDD VDD.t1 17.3
C0 a_338_100.t0 VSS 0.5f
.ends
