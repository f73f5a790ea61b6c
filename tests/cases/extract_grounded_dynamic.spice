* An extresist-style extraction of a dynamic cell: every capacitance to VSS,
* so the coupling test must reject it (written by the project for that test).
.subckt wp_case_dyn VSS VDD A B G
X0 x A n1 VSS sg13_lv_nmos w=0.6u l=0.13u
X1 n1 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X2 x A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
X3 VDD G x VDD sg13_lv_pmos w=0.15u l=0.13u
X4 G x VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X5 G x VDD VDD sg13_lv_pmos w=1.2u l=0.13u
C0 x VSS 2.1f
C1 A VSS 0.9f
C2 B VSS 0.8f
C3 G VSS 1.1f
C4 n1 VSS 0.2f
.ends
