backfeed bench
* Dead rail swept in 10 mV steps with the bus pin at the corner's VDD, in three control states:
* held, TE_B held high by an always-on source (A at 0 V), rail from 0 V up to VDD and back down,
* dead, TE_B and A at the rail (a dead core, disabled), rail from 0 V to 0.4 V, and
* enabled, TE_B at 0 V and A at the rail (a dead core, enabled), rail from 0 V to 0.4 V.
*
* The held rail goes up and down in one DC sweep. vfold runs from 0 V to twice VDD and bfold
* folds it at VDD. Every point of a DC sweep starts Newton from the solution of the point
* before, so the way down carries the state of the way up. A second dc command from VDD to
* 0 V would start from a fresh operating point at VDD and lose any hysteresis.
* Currents are resolved to 1 fA, because the default abstol of 1 pA is 2% of the held
* rail current at 1.1 V (tt, 25 C) and the way down then differs from the way up by as much.
.option abstol=1e-15
.csparam vtop = {vdd}
.csparam vturn = {2 * vdd}

* held
xbias_held vbias_held rail_held 0 ipso_wellbias_1
xbuf_held 0 vdd zbuf_held vbias_held rail_held 0 ipso_ebufn_fs_4
vzbuf_held vdd zbuf_held 0
vrail_held fold_held rail_held 0
bfold_held fold_held 0 v = {vdd} - abs(v(fold) - {vdd})

* dead core, disabled
xbias_dead vbias_dead rail_dead 0 ipso_wellbias_1
xbuf_dead rail_dead rail_dead zbuf_dead vbias_dead rail_dead 0 ipso_ebufn_fs_4
vzbuf_dead vdd zbuf_dead 0
vrail_dead rail_dead 0 0

* dead core, enabled
xbias_enabled vbias_enabled rail_enabled 0 ipso_wellbias_1
xbuf_enabled rail_enabled 0 zbuf_enabled vbias_enabled rail_enabled 0 ipso_ebufn_fs_4
vzbuf_enabled vdd zbuf_enabled 0
vrail_enabled rail_enabled 0 0

* kit cell, all three states
xkit_held zkit_held 0 vdd rail_kit_held 0 sg13g2_ebufn_2
vzkit_held vdd zkit_held 0
vrail_kit_held fold_kit_held rail_kit_held 0
bfold_kit_held fold_kit_held 0 v = {vdd} - abs(v(fold) - {vdd})
xkit_dead zkit_dead rail_kit_dead rail_kit_dead rail_kit_dead 0 sg13g2_ebufn_2
vzkit_dead vdd zkit_dead 0
vrail_kit_dead rail_kit_dead 0 0
xkit_enabled zkit_enabled rail_kit_enabled 0 rail_kit_enabled 0 sg13g2_ebufn_2
vzkit_enabled vdd zkit_enabled 0
vrail_kit_enabled rail_kit_enabled 0 0

vfold fold 0 0
vvdd vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

* both held sweeps at once, since they share vfold
dc vfold 0 $&vturn 0.01
let vrail = v(rail_held)
let ipin = i(vzbuf_held)
let irail = -i(vrail_held)
wrdata bf_held_ipso_ebufn_fs_4.dat vrail ipin irail
let vrail = v(rail_kit_held)
let ipin = i(vzkit_held)
let irail = -i(vrail_kit_held)
wrdata bf_held_sg13g2_ebufn_2.dat vrail ipin irail

dc vrail_dead 0 0.4 0.01
let vrail = v(rail_dead)
let ipin = i(vzbuf_dead)
let irail = i(vrail_dead)
wrdata bf_dead_ipso_ebufn_fs_4.dat vrail ipin irail

dc vrail_enabled 0 0.4 0.01
let vrail = v(rail_enabled)
let ipin = i(vzbuf_enabled)
let irail = i(vrail_enabled)
wrdata bf_enabled_ipso_ebufn_fs_4.dat vrail ipin irail

dc vrail_kit_dead 0 0.4 0.01
let vrail = v(rail_kit_dead)
let ipin = i(vzkit_dead)
let irail = i(vrail_kit_dead)
wrdata bf_dead_sg13g2_ebufn_2.dat vrail ipin irail

dc vrail_kit_enabled 0 0.4 0.01
let vrail = v(rail_kit_enabled)
let ipin = i(vzkit_enabled)
let irail = i(vrail_kit_enabled)
wrdata bf_enabled_sg13g2_ebufn_2.dat vrail ipin irail
.endc
.end
