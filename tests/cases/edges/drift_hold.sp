drift of a disabled driver over a long hold
.lib MODELS_LV mos_tt
.lib MODELS_HV mos_tt
.temp 25
.param vdd=1.2
.include NETLIST
* disabled at 3 ns with A low and the bus held high; the edges bench takes the operating point for this state
vvdd vdd 0 {vdd}
xbias vbias vdd 0 ipso_wellbias_1
xd 0 teb z vbias vdd 0 ipso_ebufn_fs_4
vz z 0 {vdd}
vteb teb 0 pwl(0 0 3n 0 3.03n {vdd})
xo 0 tebo zo vbias vdd 0 ipso_ebufn_fs_4
vzo zo 0 {vdd}
vtebo tebo 0 {vdd}
.options method=gear
.control
tran 1n 1 0 10m
meas tran k_fresh find v(xd.k) at=10n
meas tran k_hold find v(xd.k) at=1
meas tran gp_hold find v(xd.gp) at=1
meas tran k_op find v(xo.k) at=0
meas tran k_half find v(xd.k) at=0.5
.endc
.end
