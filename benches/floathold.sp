floathold bench
* Dead rail with the bus held high at the corner's VDD and both drivers fed from kit cells
* on the rail. A DC sweep of the rail gives the net current into it, whose first stable
* zero is the operating point. A transient from 0 V, with the rail left open and run until
* it settles, confirms it. The sweep steps by 1 mV, because a node of the bias cell flips
* partway and a coarser step can jump over a zero next to it.
.csparam vtop = {vdd}

* dead block: 10 pF and 1000 inverters with inputs at VSS
crail rail 0 10p
xload load 0 rail 0 sg13g2_inv_1 m=1000

* dead core: A at the rail, TE_B at 0 V
xa1 a1 0 rail 0 sg13g2_inv_1
xte1 te1 rail rail 0 sg13g2_inv_1
xa2 a2 0 rail 0 sg13g2_inv_1
xte2 te2 rail rail 0 sg13g2_inv_1

* bus bit held high, second bit on 100 kOhm
xbias vbias rail 0 ipso_wellbias_1
xbuf1 a1 te1 bus1 vbias rail 0 ipso_ebufn_fs_4
xbuf2 a2 te2 bus2 vbias rail 0 ipso_ebufn_fs_4
vbus1 bus1 0 {vdd}
rbus2 bus2 0 100k

* rail source for the sweep, opened for the transient
vrail drive 0 0
rdrive drive rail 1m
.ic v(rail)=0

.control
set wr_singlescale
set wr_vecnames

dc vrail 0 $&vtop 0.001
let inflow = i(vrail)
wrdata hold_sweep.dat inflow

* The first run lasts C * Vop / I(0), the time scale of the rail as the sweep sees it. It is
* lengthened fourfold until the rail moves less than 1 mV over its last three quarters, at
* most twelve times.
meas dc vop when inflow=0 fall=1
let first = 10e-12 * vop / inflow[0]
set first = $&first
alter rdrive 1e18
setplot const
let tstop = $first
if tstop < 1e-4
  let tstop = 1e-4
end
let count = 0
while count < 12
  let tstep = tstop / 500
  tran $&tstep $&tstop
  let tquarter = tstop / 4
  meas tran vquarter find v(rail) at=$&tquarter
  let vrail = v(rail)
  let vend = vrail[length(vrail) - 1]
  if abs(vend - vquarter) < 1e-3
    break
  end
  let const.tstop = tstop * 4
  let const.count = count + 1
end
wrdata hold_tran.dat vrail
.endc
.end
