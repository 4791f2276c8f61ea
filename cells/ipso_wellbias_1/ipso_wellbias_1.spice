* ipso_wellbias_1: VBIAS follows VDD through MB while the detector sees VDD up; it releases a falling VDD at about 0.74 to 0.87 V, below which MB is off and MD discharges VDD
.subckt ipso_wellbias_1 VBIAS VDD VSS
* blocking device and its gate driver, powered from VBIAS
MB VBIAS GB VDD VBIAS sg13_lv_pmos w=2u l=0.13u ng=1 m=1
MK GB PG VBIAS VBIAS sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
MKN GB PG VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* PG inverter
MGP PG PB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MGN PG PB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
* VDD detector
* At a cold slow corner every current on PB is a few fA, and MGP's gate current is the largest of them.
* It pulls PB down once PG starts to fall, so MGP stays at the minimum width and the leakage of MDU and
* MDL (4 um together, one in each tier of the edge well) decides where the detector releases a falling VDD.
MDU PB VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
MDL PB VDD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2 m=1
MDH PB VDD GS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
MDD GS GS GT VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MDE GT GT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* PB hold at power-up
MC VSS PB VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
* rail discharge
MD VDD GB VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 m=1
.ends ipso_wellbias_1
