floatpulse block alone
* the ipso_ebufn_fs_4 block of the floatpulse bench without the kit copy, at a step of at most 0.5 ns
.lib MODELS mos_tt
.temp 25
.include NETLIST
.ic v(rail)=0

crail rail 0 10p
xload load 0 rail 0 sg13g2_inv_1 m=1000
xa1 a1 0 rail 0 sg13g2_inv_1
xte1 te1 rail rail 0 sg13g2_inv_1
xa2 a2 0 rail 0 sg13g2_inv_1
xte2 te2 rail rail 0 sg13g2_inv_1
xbias vbias rail 0 ipso_wellbias_1
xbuf1 a1 te1 bus1 vbias rail 0 ipso_ebufn_fs_4
xbuf2 a2 te2 bus2 vbias rail 0 ipso_ebufn_fs_4
vbus1 bus1 0 pulse(0 1.2 1u 20n 20n 1u 2.04u 5)
rbus2 bus2 0 100k

.control
set wr_singlescale
set wr_vecnames
tran 2n 12u 0 0.5n
let rail = v(rail)
let bus2 = v(bus2)
wrdata floatpulse_block.dat rail bus2
.endc
.end
