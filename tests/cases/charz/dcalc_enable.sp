* TE_B to Z enable of a three-state buffer, 18.6 ps ramp on TE_B and 39 fF on Z, Z held at the other rail
* through 1 mS until 60 ps before the edge
.lib MODELS_LV mos_PROCESS
.lib MODELS_HV mos_PROCESS
.temp TEMP
.param vdd=VDD
.include NETLIST
INSTANCE
vvdd vdd 0 {vdd}
vvbias vbias 0 {vdd}
vvss vss 0 0
va a 0 AVALUE
vte_b te_b 0 pwl(0 {vdd} 100p {vdd} 131p 0)
cload z 0 39f
vhold hold 0 pwl(0 1m 40p 1m 40.1p 0)
bhold z 0 i=v(hold)*(v(z)-ZSTART)
.option method=gear reltol=1e-4
.control
tran 1p 3n 0 2p
let half = VDD / 2
let first = FIRST * VDD
let second = SECOND * VDD
meas tran enable_delay trig v(te_b) val=$&half fall=1 targ v(z) val=$&half EDGE=1
meas tran enable_slew trig v(z) val=$&first EDGE=1 targ v(z) val=$&second EDGE=1
let r_enable_delay = enable_delay
let r_enable_slew = enable_slew
print r_enable_delay r_enable_slew
quit
.endc
.end
