edges bench
* Live edges of ipso_ebufn_fs_4 beside sg13g2_ebufn_4, each into 39 fF, inputs at 18.6 ps slew (20 to 80 %).

.param ramp = {18.6p / 0.6}
.param cl = 39f

vvdd vdd 0 {vdd}
xbias vbias vdd 0 ipso_wellbias_1

* delays and bus push, each driver on its own supply
vdd_d vdd_d 0 {vdd}
vdd_k vdd_k 0 {vdd}
xd a teb z vbias vdd_d 0 ipso_ebufn_fs_4
xk zk a teb vdd_k 0 sg13g2_ebufn_4
cz z 0 {cl}
czk zk 0 {cl}

* disable delays, output held at mid-rail
xdh a teb zh vbias vdd 0 ipso_ebufn_fs_4
xkh zkh a teb vdd 0 sg13g2_ebufn_4
vzh zh 0 {vdd / 2}
vzkh zkh 0 {vdd / 2}

* A: rise, fall, rise, then toggles while disabled, then low
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 3n {vdd} {3n + ramp} 0 5n 0 {5n + ramp} {vdd}
+ 9n {vdd} {9n + ramp} 0 10n 0 {10n + ramp} {vdd} 11n {vdd} {11n + ramp} 0 16n 0 {16n + ramp} {vdd})
* TE_B: disable with A high at 7 ns, enable with A low at 13 ns, disable at 15 ns, enable with A high at 17 ns
vteb teb 0 pwl(0 0 7n 0 {7n + ramp} {vdd} 13n {vdd} {13n + ramp} 0 15n 0 {15n + ramp} {vdd} 17n {vdd} {17n + ramp} 0)

* enable with A low after a long disabled hold
* The operating point is the state after an unbounded hold. Copy h holds the bus high and then sees it fall
* 1 ns before the edge, copy l holds it low, and copy c is disabled only 10 ns before the edge.
vdd_eh vdd_eh 0 {vdd}
vdd_el vdd_el 0 {vdd}
vdd_ec vdd_ec 0 {vdd}
vdd_kh vdd_kh 0 {vdd}
xeh 0 tebe zeh vbias vdd_eh 0 ipso_ebufn_fs_4
xel 0 tebe zel vbias vdd_el 0 ipso_ebufn_fs_4
xec 0 tebc zec vbias vdd_ec 0 ipso_ebufn_fs_4
xkeh zkeh 0 tebe vdd_kh 0 sg13g2_ebufn_4
ceh zeh 0 {cl}
cel zel 0 {cl}
cec zec 0 {cl}
ckeh zkeh 0 {cl}
vtebe tebe 0 pwl(0 {vdd} 22n {vdd} {22n + ramp} 0)
vtebc tebc 0 pwl(0 0 12n 0 {12n + ramp} {vdd} 22n {vdd} {22n + ramp} 0)

* bus park through switches that open 0.1 ns before the edge
vbush bush 0 pwl(0 {vdd} 20.97n {vdd} 21n 0)
vpark park 0 pwl(0 1 21.8n 1 21.9n 0)
seh bush zeh park 0 bus
skeh bush zkeh park 0 bus
sel zel 0 park 0 bus
sec zec 0 park 0 bus
.model bus sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
tran 5p 25n
let half = v(vdd)[0] / 2
set half = $&half

* A to Z and TE_B to Z, 50 % points
meas tran rise_s trig v(a) val=$half rise=1 targ v(z) val=$half rise=1
meas tran fall_s trig v(a) val=$half fall=1 targ v(z) val=$half fall=1
meas tran en_fall_s trig v(teb) val=$half fall=1 targ v(z) val=$half fall=2
meas tran en_rise_s trig v(teb) val=$half fall=2 targ v(z) val=$half rise=3
meas tran kit_rise_s trig v(a) val=$half rise=1 targ v(zk) val=$half rise=1
meas tran kit_fall_s trig v(a) val=$half fall=1 targ v(zk) val=$half fall=1
meas tran kit_en_fall_s trig v(teb) val=$half fall=1 targ v(zk) val=$half fall=2
meas tran kit_en_rise_s trig v(teb) val=$half fall=2 targ v(zk) val=$half rise=3

* disable: output current down to a tenth of its value before the edge
meas tran high_a find i(vzh) at=6.9n
meas tran low_a find i(vzh) at=14.9n
meas tran kit_high_a find i(vzkh) at=6.9n
meas tran kit_low_a find i(vzkh) at=14.9n
let tenth = 0.1 * high_a
set tenth = $&tenth
meas tran dis_high_s trig v(teb) val=$half rise=1 targ i(vzh) val=$tenth cross=1 td=7n
let tenth = 0.1 * low_a
set tenth = $&tenth
meas tran dis_low_s trig v(teb) val=$half rise=2 targ i(vzh) val=$tenth cross=1 td=15n
let tenth = 0.1 * kit_high_a
set tenth = $&tenth
meas tran kit_dis_high_s trig v(teb) val=$half rise=1 targ i(vzkh) val=$tenth cross=1 td=7n
let tenth = 0.1 * kit_low_a
set tenth = $&tenth
meas tran kit_dis_low_s trig v(teb) val=$half rise=2 targ i(vzkh) val=$tenth cross=1 td=15n

* bus past VDD from the disable edge with A high until the enable
meas tran peak max v(z) from=7n to=13n
meas tran kit_peak max v(zk) from=7n to=13n

* enable with A low: bus rise from its parked 0 V and supply charge over the edge
meas tran peak_eh max v(zeh) from=21.9n to=25n
meas tran peak_el max v(zel) from=21.9n to=25n
meas tran peak_ec max v(zec) from=21.9n to=25n
meas tran kit_peak_eh max v(zkeh) from=21.9n to=25n
meas tran q_eh integ i(vdd_eh) from=21.9n to=25n
meas tran q_el integ i(vdd_el) from=21.9n to=25n
meas tran q_ec integ i(vdd_ec) from=21.9n to=25n
meas tran kit_q_eh integ i(vdd_kh) from=21.9n to=25n

let a_rise_ps = rise_s * 1e12
let a_fall_ps = fall_s * 1e12
let en_rise_ps = en_rise_s * 1e12
let en_fall_ps = en_fall_s * 1e12
let dis_high_ps = dis_high_s * 1e12
let dis_low_ps = dis_low_s * 1e12
let kit_a_rise_ps = kit_rise_s * 1e12
let kit_a_fall_ps = kit_fall_s * 1e12
let kit_en_rise_ps = kit_en_rise_s * 1e12
let kit_en_fall_ps = kit_en_fall_s * 1e12
let kit_dis_high_ps = kit_dis_high_s * 1e12
let kit_dis_low_ps = kit_dis_low_s * 1e12
let push_mv = (peak - v(vdd)[0]) * 1e3
let kit_push_mv = (kit_peak - v(vdd)[0]) * 1e3
let push_ratio = push_mv / kit_push_mv
let glitch_held_high_mv = peak_eh * 1e3
let glitch_held_low_mv = peak_el * 1e3
let glitch_clean_mv = peak_ec * 1e3
let glitch_mv = max(peak_eh, peak_el) * 1e3
let kit_glitch_mv = kit_peak_eh * 1e3
* supply charge is -integ i(vdd_*)
let charge_held_high_fc = -q_eh * 1e15
let charge_held_low_fc = -q_el * 1e15
let charge_clean_fc = -q_ec * 1e15
let kit_charge_fc = -kit_q_eh * 1e15
let crowbar_fc = max(-q_eh, -q_el) * 1e15 - charge_clean_fc
print a_rise_ps a_fall_ps en_rise_ps en_fall_ps dis_high_ps dis_low_ps
print kit_a_rise_ps kit_a_fall_ps kit_en_rise_ps kit_en_fall_ps kit_dis_high_ps kit_dis_low_ps
print push_mv kit_push_mv push_ratio
print glitch_held_high_mv glitch_held_low_mv glitch_clean_mv glitch_mv kit_glitch_mv
print charge_held_high_fc charge_held_low_fc charge_clean_fc kit_charge_fc crowbar_fc
.endc
.end
