floatpulse bench
* Dead block on an open rail that starts at 0 V. One bus bit gets five pulses from 0 V to
* 1.2 V, or to the corner's VDD where a live block drives the bus higher (20 ns edges,
* 1 us high, 1 us low). Both drivers take A and TE_B from kit cells on the
* rail, as a dead core would drive them: A at the rail and TE_B at 0 V. The second bus
* bit is held by 100 kOhm to VSS.
.ic v(rail)=0 v(rail_kit)=0

* dead block: 10 pF and 1000 inverters with inputs at VSS
crail rail 0 10p
xload load 0 rail 0 sg13g2_inv_1 m=1000

* dead core
xa1 a1 0 rail 0 sg13g2_inv_1
xte1 te1 rail rail 0 sg13g2_inv_1
xa2 a2 0 rail 0 sg13g2_inv_1
xte2 te2 rail rail 0 sg13g2_inv_1

* drivers and bias cell
xbias vbias rail 0 ipso_wellbias_1
xbuf1 a1 te1 bus1 vbias rail 0 ipso_ebufn_fs_4
xbuf2 a2 te2 bus2 vbias rail 0 ipso_ebufn_fs_4
vbus1 bus1 0 pulse(0 {max(1.2, vdd)} 1u 20n 20n 1u 2.04u 5)
rbus2 bus2 0 100k

* the same block with the kit cell
crail_kit rail_kit 0 10p
xload_kit load_kit 0 rail_kit 0 sg13g2_inv_1 m=1000
xa1_kit a1_kit 0 rail_kit 0 sg13g2_inv_1
xte1_kit te1_kit rail_kit rail_kit 0 sg13g2_inv_1
xa2_kit a2_kit 0 rail_kit 0 sg13g2_inv_1
xte2_kit te2_kit rail_kit rail_kit 0 sg13g2_inv_1
xkit1 bus1_kit a1_kit te1_kit rail_kit 0 sg13g2_ebufn_2
xkit2 bus2_kit a2_kit te2_kit rail_kit 0 sg13g2_ebufn_2
vbus1_kit bus1_kit 0 pulse(0 {max(1.2, vdd)} 1u 20n 20n 1u 2.04u 5)
rbus2_kit bus2_kit 0 100k

.control
tran 1n 12u

meas tran vdd_peak max v(rail)
meas tran out_start find v(bus2) at=0
meas tran out_peak max v(bus2)
let vdd_rise_mv = vdd_peak * 1000
let out_rise_mv = (out_peak - out_start) * 1000
print vdd_rise_mv
print out_rise_mv

meas tran kit_vdd_peak max v(rail_kit)
meas tran kit_out_start find v(bus2_kit) at=0
meas tran kit_out_peak max v(bus2_kit)
let kit_vdd_rise_mv = kit_vdd_peak * 1000
let kit_out_rise_mv = (kit_out_peak - kit_out_start) * 1000
print kit_vdd_rise_mv
print kit_out_rise_mv
.endc
.end
