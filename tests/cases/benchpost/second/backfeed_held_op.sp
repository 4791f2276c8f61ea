backfeed held at one rail
* the held state of the backfeed bench for ipso_ebufn_fs_4 at a rail of 0.83 V, just above the detector's
* trip, where the bus feeds the rail most at tt 25 C, as an operating point
.lib MODELS mos_tt
.temp 25
.option abstol=1e-15
.include NETLIST
xbias vbias rail vss ipso_wellbias_1
xbuf a teb zbuf vbias rail vss ipso_ebufn_fs_4
vzbuf zbuf 0 1.2
vteb teb 0 1.2
va a 0 0
vrail rail 0 0.83
vvss vss 0 0
.control
op
let rail_voltage = v(rail)
let pin_current = -i(vzbuf)
* taken as what enters through the pin, TE_B and A less what leaves through VSS, so that it does not rest on
* the sense of vrail; the gate currents of TE_B and A are a few percent of it here
let rail_current = pin_current - i(vteb) - i(va) - i(vvss)
print rail_voltage pin_current rail_current
.endc
.end
