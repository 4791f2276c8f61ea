wellbias bench
* Dead VDD: VDD held at 0 V, VBIAS forced to 1.2 V, or to the corner's VDD where a live block drives
* the bus higher, and the current from VBIAS into VDD.
* Live VDD: ipso_wellbias_1 with one ipso_ebufn_fs_4 on its VBIAS, at four operating points and through
* a power-up. benchpost wellbias reads wb_live.dat and wb_powerup.dat.

* dead VDD
xbias vbias vdd_dead 0 ipso_wellbias_1
vvdd_dead vdd_dead 0 0
vbias vbias 0 {max(1.2, vdd)}

* live VDD, one copy for each state
* Enabled copies drive the level that their bus pin is held at; disabled copies have A at 0 V.
* VBIAS carries the island of one driver. Its leakage comes from VDD through MB but is the driver's own,
* so the bias cell's VSS has a source of its own and bias_quiescent_na counts only what flows there.
xbias_en_low vbias_en_low vdd bvss_en_low ipso_wellbias_1
xbuf_en_low 0 0 z_en_low vbias_en_low vdd 0 ipso_ebufn_fs_4
vz_en_low z_en_low 0 0
vbvss_en_low bvss_en_low 0 0

xbias_en_high vbias_en_high vdd bvss_en_high ipso_wellbias_1
xbuf_en_high vdd 0 z_en_high vbias_en_high vdd 0 ipso_ebufn_fs_4
vz_en_high z_en_high 0 {vdd}
vbvss_en_high bvss_en_high 0 0

xbias_dis_low vbias_dis_low vdd bvss_dis_low ipso_wellbias_1
xbuf_dis_low 0 vdd z_dis_low vbias_dis_low vdd 0 ipso_ebufn_fs_4
vz_dis_low z_dis_low 0 0
vbvss_dis_low bvss_dis_low 0 0

xbias_dis_high vbias_dis_high vdd bvss_dis_high ipso_wellbias_1
xbuf_dis_high 0 vdd z_dis_high vbias_dis_high vdd 0 ipso_ebufn_fs_4
vz_dis_high z_dis_high 0 {vdd}
vbvss_dis_high bvss_dis_high 0 0

vvdd vdd 0 {vdd}

* power-up from 0 V in 1 us, bus low, TE_B held high by an always-on source
xbias_up vbias_up vdd_up 0 ipso_wellbias_1
xbuf_up 0 vdd z_up vbias_up vdd_up 0 ipso_ebufn_fs_4
vz_up z_up 0 0
vvdd_up vdd_up 0 pwl(0 0 1u {vdd})

.control
set wr_singlescale
set wr_vecnames

op
let vdd_leak_na = i(vvdd_dead) * 1e9
print vdd_leak_na

* VDD less VBIAS, and the current out of the bias cell's VSS
let gap_en_low = v(vdd) - v(vbias_en_low)
let gap_en_high = v(vdd) - v(vbias_en_high)
let gap_dis_low = v(vdd) - v(vbias_dis_low)
let gap_dis_high = v(vdd) - v(vbias_dis_high)
let iq_en_low = i(vbvss_en_low)
let iq_en_high = i(vbvss_en_high)
let iq_dis_low = i(vbvss_dis_low)
let iq_dis_high = i(vbvss_dis_high)
wrdata wb_live.dat gap_en_low gap_en_high gap_dis_low gap_dis_high iq_en_low iq_en_high iq_dis_low iq_dis_high

* 19 us after the ramp, so that a slow detector shows
tran 1n 20u 0 10n
let ramp = v(vdd_up)
let gap = v(vdd_up) - v(vbias_up)
wrdata wb_powerup.dat ramp gap
.endc
.end
