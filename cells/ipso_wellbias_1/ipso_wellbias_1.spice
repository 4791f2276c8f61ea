* ipso_wellbias_1: VBIAS follows VDD through MB while VDD is up, MK and MKN turn MB off once VDD is lost
.subckt ipso_wellbias_1 VBIAS VDD VSS
MB VBIAS GB VDD VBIAS sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MK GB VDD VBIAS VBIAS sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MKN GB VDD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends ipso_wellbias_1
