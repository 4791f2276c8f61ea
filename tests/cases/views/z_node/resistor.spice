* a resistor on Z
.subckt ipso_ebufn_fs_4 A TE_B Z VBIAS VDD VSS
X0 VSS gn Z VSS sg13_lv_nmos ad=0.2895p pd=2.01u as=0.544p ps=3.88u w=1.6u l=0.13u pre_layout=0
X1 Z gp VDD VBIAS sg13_lv_pmos ad=0.2145p pd=1.61u as=0.228p ps=1.58u w=1.2u l=0.13u pre_layout=0
X2 VDD A gn VDD sg13_lv_pmos ad=0.228p pd=1.58u as=0.408p ps=3.08u w=1.2u l=0.13u pre_layout=0
Cw0 VDD Z 8.3423e-16
Cw1 A VDD 5.434e-16
Rfloat0 Z 0 1e15
.ends ipso_ebufn_fs_4
