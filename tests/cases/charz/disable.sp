* ipso_ebufn_fs_4 disable arc at tt, TE_B rising in 31 ps, output held at 0.6 V
.lib MODELS mos_tt
.temp 25
.include NETLIST
xdut a te_b z vbias vdd vss ipso_ebufn_fs_4
vvdd vdd 0 1.2
vvbias vbias 0 1.2
vvss vss 0 0
va a 0 AVALUE
vte_b te_b 0 pwl(0 0 100p 0 131p 1.2)
vz z 0 0.6
.option klu method=gear reltol=1e-4 trtol=0.15
.control
tran 1p 2n
meas tran driven find i(vz) at=100p
let off = 0.1 * driven
let high = 0.8 * driven
let low = 0.2 * driven
meas tran disable_delay trig v(te_b) val=0.6 rise=1 targ i(vz) val=$&off cross=1
meas tran disable_slew trig i(vz) val=$&high cross=1 targ i(vz) val=$&low cross=1
print disable_delay disable_slew
.endc
.end
