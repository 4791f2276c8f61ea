wellbias live states
* one ipso_wellbias_1 with one ipso_ebufn_fs_4 on its VBIAS and VDD at 1.2 V, solved as an operating point
* in each live state of the wellbias bench in turn
.lib MOSLV mos_tt
.lib MOSHV mos_tt
.temp 25
.include NETLIST
xbias vbias vdd 0 ipso_wellbias_1
xbuf a teb z vbias vdd 0 ipso_ebufn_fs_4
vvdd vdd 0 1.2
va a 0 0
vteb teb 0 0
vz z 0 0
.control
* enabled, bus low
op
let en_low_gap = v(vdd) - v(vbias)
print en_low_gap

* enabled, bus high
alter @va[dc] = 1.2
alter @vz[dc] = 1.2
op
let en_high_gap = v(vdd) - v(vbias)
print en_high_gap

* disabled, bus high
alter @va[dc] = 0
alter @vteb[dc] = 1.2
op
let dis_high_gap = v(vdd) - v(vbias)
print dis_high_gap

* disabled, bus low
alter @vz[dc] = 0
op
let dis_low_gap = v(vdd) - v(vbias)
print dis_low_gap
.endc
.end
