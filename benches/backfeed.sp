backfeed bench
* Dead rail swept in 10 mV steps with the bus pin at the corner's VDD, in two control states:
* TE_B held high by an always-on source (A at 0 V), rail from 0 V to VDD, and
* TE_B and A at the rail (a dead core), rail from 0 V to 0.4 V.
.csparam vtop = {vdd}

* TE_B held high
xbias_held vbias_held rail_held 0 ipso_wellbias_1
xbuf_held 0 vdd zbuf_held vbias_held rail_held 0 ipso_ebufn_fs_4
vzbuf_held vdd zbuf_held 0
vrail_held rail_held 0 0

* TE_B and A at the rail
xbias_dead vbias_dead rail_dead 0 ipso_wellbias_1
xbuf_dead rail_dead rail_dead zbuf_dead vbias_dead rail_dead 0 ipso_ebufn_fs_4
vzbuf_dead vdd zbuf_dead 0
vrail_dead rail_dead 0 0

* kit cell, both states
xkit_held zkit_held 0 vdd rail_kit_held 0 sg13g2_ebufn_2
vzkit_held vdd zkit_held 0
vrail_kit_held rail_kit_held 0 0
xkit_dead zkit_dead rail_kit_dead rail_kit_dead rail_kit_dead 0 sg13g2_ebufn_2
vzkit_dead vdd zkit_dead 0
vrail_kit_dead rail_kit_dead 0 0

vvdd vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames

dc vrail_held 0 $&vtop 0.01
let ipin = i(vzbuf_held)
let irail = i(vrail_held)
wrdata bf_held_ipso_ebufn_fs_4.dat ipin irail

dc vrail_dead 0 0.4 0.01
let ipin = i(vzbuf_dead)
let irail = i(vrail_dead)
wrdata bf_dead_ipso_ebufn_fs_4.dat ipin irail

dc vrail_kit_held 0 $&vtop 0.01
let ipin = i(vzkit_held)
let irail = i(vrail_kit_held)
wrdata bf_held_sg13g2_ebufn_2.dat ipin irail

dc vrail_kit_dead 0 0.4 0.01
let ipin = i(vzkit_dead)
let irail = i(vrail_kit_dead)
wrdata bf_dead_sg13g2_ebufn_2.dat ipin irail
.endc
.end
