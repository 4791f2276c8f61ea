wellbias by device
* each device of ipso_wellbias_1 alone at the voltages of the wellbias bench: VDD at 0 V, VBIAS at 1.2 V
* and GB at VBIAS, where MK holds it once VDD is lost
.lib MODELS mos_tt
.temp 25
xmb vbias vbias mb_vdd vbias sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xmk vbias mk_vdd vbias vbias sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xmkn vbias mkn_vdd 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
vmb mb_vdd 0 0
vmk mk_vdd 0 0
vmkn mkn_vdd 0 0
vbias vbias 0 1.2
.control
op
let mb_current = i(vmb)
let mk_current = i(vmk)
let mkn_current = i(vmkn)
print mb_current mk_current mkn_current
.endc
.end
