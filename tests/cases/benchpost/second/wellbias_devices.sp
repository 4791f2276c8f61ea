wellbias by device
* each device of ipso_wellbias_1 with a terminal on VDD, alone, at the voltages of the wellbias bench: VDD at 0 V,
* VBIAS at 1.2 V, GB at VBIAS (MK holds it there once VDD is lost), PG at 27.3 mV, where the gate current of MK
* holds it at tt 25 C, and PB and GS at 0 V
.lib MOSLV mos_tt
.lib MOSHV mos_tt
.temp 25
xmb vbias vbias mb_vdd vbias sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmgp pg 0 mgp_vdd mgp_vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xmdu 0 mdu_vdd mdu_vdd mdu_vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xmdl 0 mdl_vdd mdl_vdd mdl_vdd sg13_lv_pmos w=2u l=0.13u ng=2 m=1
xmdh 0 mdh_vdd 0 0 sg13_hv_nmos w=0.3u l=1u ng=1 m=1
xmd md_vdd vbias 0 0 sg13_lv_nmos w=0.3u l=2u ng=1 m=1
vmb mb_vdd 0 0
vmgp mgp_vdd 0 0
vmdu mdu_vdd 0 0
vmdl mdl_vdd 0 0
vmdh mdh_vdd 0 0
vmd md_vdd 0 0
vbias vbias 0 1.2
vpg pg 0 0.0273
.control
op
let mb_current = i(vmb)
let mgp_current = i(vmgp)
let mdu_current = i(vmdu)
let mdl_current = i(vmdl)
let mdh_current = i(vmdh)
let md_current = i(vmd)
print mb_current mgp_current mdu_current mdl_current mdh_current md_current
.endc
.end
