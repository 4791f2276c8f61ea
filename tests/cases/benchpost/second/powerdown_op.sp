powerdown at one point
* the powerdown circuit of ipso_ebufn_fs_4 with the pin held at 1.2 V, as an operating point
.lib MODELS mos_tt
.temp 25
.include NETLIST
xbias vbias vdd 0 ipso_wellbias_1
xbuf 0 0 zbuf vbias vdd 0 ipso_ebufn_fs_4
vzbuf zbuf 0 1.2
vvdd vdd 0 0
.control
op
let pin_current = -i(vzbuf)
print pin_current
.endc
.end
