removal rail swept
* the bus-high block of the floatremoval bench with its rail driven and swept
.lib MODELS mos_tt
.temp 25
.include NETLIST
crail rail 0 10p
xload load 0 rail 0 sg13g2_inv_1 m=1000
xa1 a1 0 rail 0 sg13g2_inv_1
xa2 a2 0 rail 0 sg13g2_inv_1
xbias vbias rail 0 ipso_wellbias_1
xbuf1 a1 teb bus1 vbias rail 0 ipso_ebufn_fs_4
xbuf2 a2 teb bus2 vbias rail 0 ipso_ebufn_fs_4
vbus1 bus1 0 1.2
rbus2 bus2 0 100k
vteb teb 0 1.2
vrail rail 0 1.2
.control
set wr_singlescale
set wr_vecnames
dc vrail 1.2 0 -0.001
let inflow = i(vrail)
wrdata removal_sweep.dat inflow
.endc
.end
