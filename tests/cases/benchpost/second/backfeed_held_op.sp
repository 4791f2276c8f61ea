backfeed held at one rail
* the held state of the backfeed bench for ipso_ebufn_fs_4 at a rail of 0.67 V, near the peak of its pin
* current at tt 25 C, as an operating point
.lib MODELS mos_tt
.temp 25
.option abstol=1e-15
.include NETLIST
xbias vbias rail vss ipso_wellbias_1
xbuf 0 teb zbuf vbias rail vss ipso_ebufn_fs_4
vzbuf zbuf 0 1.2
vteb teb 0 1.2
vrail rail 0 0.67
vvss vss 0 0
.control
op
let rail_voltage = v(rail)
let pin_current = -i(vzbuf)
* taken as what enters through the pin and TE_B less what leaves through VSS, so that it does not rest on
* the sense of vrail; the gate current from TE_B is about 1% of it
let rail_current = pin_current - i(vteb) - i(vvss)
print rail_voltage pin_current rail_current
.endc
.end
