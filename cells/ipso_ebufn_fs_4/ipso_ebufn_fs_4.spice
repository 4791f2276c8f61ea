* ipso_ebufn_fs_4: fail-safe three-state buffer, Z = A while TE_B is low, output PMOS in the VBIAS island
.subckt ipso_ebufn_fs_4 A TE_B Z VBIAS VDD VSS
* EN inverter
MENP EN TE_B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MENN EN TE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* EN clamp
* K sits at Z only while the rail is dead, so this pulls EN to VSS there and shuts MTN and MKN.
* Keep it long: at the live enable edge MENP has to overpower it while K is still high.
MENK EN K VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 m=1
* ND inverter
* ND follows A while disabled too, as in the kit's ebufn: GP then stays put at the disable
* edge, and MPS alone turns the pull-up off, so MP's gate charge stays out of the floating Z.
MNAP ND A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MNAN ND A VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
* NOR pre-driver
MRTP RS TE_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MRAP GN A RS VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
MRAN GN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MRTN GN TE_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* pass gate and K generator
MTN GP EN ND VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
MTP GP K ND VBIAS sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
MKN K EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MKP K VDD Z VBIAS sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* output stage
MPS PS TE_B VDD VDD sg13_lv_pmos w=4.8u l=0.13u ng=4 m=1
MP Z GP PS VBIAS sg13_lv_pmos w=2.8u l=0.13u ng=2 m=1
MN Z GN VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 m=1
* gate keeper
MPK GP VDD Z VBIAS sg13_lv_pmos w=0.8u l=0.13u ng=1 m=1
.ends ipso_ebufn_fs_4
