wellbias quiescent alone
* ipso_wellbias_1 alone with VDD live at 1.2 V and VBIAS open, as an operating point
.lib MOSLV mos_tt
.lib MOSHV mos_tt
.temp 25
.include NETLIST
xbias vbias vdd 0 ipso_wellbias_1
vvdd vdd 0 1.2
.control
op
let supply_current = -i(vvdd)
print supply_current
.endc
.end
