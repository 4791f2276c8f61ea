wellbias bench
* VDD held at 0 V; current from VBIAS into VDD with VBIAS forced to 1.2 V, or to the
* corner's VDD where a live block drives the bus higher
xbias vbias vdd 0 ipso_wellbias_1
vvdd vdd 0 0
vbias vbias 0 {max(1.2, vdd)}

.control
op
let vdd_leak_na = i(vvdd) * 1e9
print vdd_leak_na
.endc
.end
