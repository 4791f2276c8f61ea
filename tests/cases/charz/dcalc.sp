* A to Z of an enabled three-state buffer, 18.6 ps ramps on A and 39 fF on Z
.lib MODELS_LV mos_PROCESS
.lib MODELS_HV mos_PROCESS
.temp TEMP
.param vdd=VDD
.include NETLIST
INSTANCE
vvdd vdd 0 {vdd}
vvbias vbias 0 {vdd}
vvss vss 0 0
vte_b te_b 0 0
* straight ramps over the whole swing in 18.6 ps / 0.6
va a 0 pwl(0 0 100p 0 131p {vdd} 3n {vdd} 3.031n 0)
cload z 0 39f
.option method=gear reltol=1e-4
.control
tran 1p 6n 0 2p
let half = VDD / 2
let low = 0.2 * VDD
let high = 0.8 * VDD
meas tran rise_delay trig v(a) val=$&half rise=1 targ v(z) val=$&half rise=1
meas tran rise_slew trig v(z) val=$&low rise=1 targ v(z) val=$&high rise=1
meas tran fall_delay trig v(a) val=$&half fall=1 targ v(z) val=$&half fall=1
meas tran fall_slew trig v(z) val=$&high fall=1 targ v(z) val=$&low fall=1
let r_rise_delay = rise_delay
let r_rise_slew = rise_slew
let r_fall_delay = fall_delay
let r_fall_slew = fall_slew
print r_rise_delay r_rise_slew r_fall_delay r_fall_slew
quit
.endc
.end
