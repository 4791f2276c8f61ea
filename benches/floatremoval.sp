floatremoval bench
* The supply of a live block is removed while TE_B is held high by an always-on source. Two
* copies of the floatpulse block run side by side, one with the bus bit held high and one
* with it low. Each rail is first driven and swept from VDD down to -20 mV in 1 mV steps for
* the net current into it, whose highest stable zero is where the rail settles. A transient
* from VDD with the rail left open then confirms it where it settles.
.csparam vtop = {vdd}

* bus high
crail_high rail_high 0 10p
xload_high load_high 0 rail_high 0 sg13g2_inv_1 m=1000
xa1_high a1_high 0 rail_high 0 sg13g2_inv_1
xa2_high a2_high 0 rail_high 0 sg13g2_inv_1
xbias_high vbias_high rail_high 0 ipso_wellbias_1
xbuf1_high a1_high teb bus1_high vbias_high rail_high 0 ipso_ebufn_fs_4
xbuf2_high a2_high teb bus2_high vbias_high rail_high 0 ipso_ebufn_fs_4
vbus1_high bus1_high 0 {vdd}
rbus2_high bus2_high 0 100k

* bus low
crail_low rail_low 0 10p
xload_low load_low 0 rail_low 0 sg13g2_inv_1 m=1000
xa1_low a1_low 0 rail_low 0 sg13g2_inv_1
xa2_low a2_low 0 rail_low 0 sg13g2_inv_1
xbias_low vbias_low rail_low 0 ipso_wellbias_1
xbuf1_low a1_low teb bus1_low vbias_low rail_low 0 ipso_ebufn_fs_4
xbuf2_low a2_low teb bus2_low vbias_low rail_low 0 ipso_ebufn_fs_4
vbus1_low bus1_low 0 0
rbus2_low bus2_low 0 100k

* always-on TE_B
vteb teb 0 {vdd}

* rail sources for the sweeps, opened for the transient
vrail_high drive_high 0 0
rdrive_high drive_high rail_high 1m
vrail_low drive_low 0 0
rdrive_low drive_low rail_low 1m
.ic v(rail_high)={vdd} v(rail_low)={vdd}

.control
set wr_singlescale
set wr_vecnames

* The sweeps run downwards, the way the rail decays, and go 20 mV below 0 V because a rail
* with the bus high can settle a few uV below VSS.
dc vrail_high $&vtop -0.02 -0.001
let inflow = i(vrail_high)
wrdata removal_sweep_high.dat inflow
dc vrail_low $&vtop -0.02 -0.001
let inflow = i(vrail_low)
wrdata removal_sweep_low.dat inflow

* A rail that snaps down within a long step stops the run with "timestep too small", so the
* run uses Gear integration and a step of at most 1 us. With the trapezoidal rule the 400 us
* run at ff, 25 C stopped so at 75 us with a 2 us or a 1 us step alike, and with Gear and
* 2 us the 6.4 ms run at ff, -40 C stopped at 805 us. Settled when each rail moves less than
* 1 mV over the last three quarters of a run, which is lengthened fourfold from 100 us, at
* most four times (25.6 ms). The cold corners do not settle within any length that CI can
* afford, and there the sweep alone decides.
option method=gear
alter rdrive_high 1e18
alter rdrive_low 1e18
setplot const
let tstop = 1e-4
let count = 0
while count < 5
  let tstep = tstop / 500
  tran $&tstep $&tstop 0 1u
  let tquarter = tstop / 4
  meas tran vquarter_high find v(rail_high) at=$&tquarter
  meas tran vquarter_low find v(rail_low) at=$&tquarter
  let vrail_high = v(rail_high)
  let vrail_low = v(rail_low)
  let vend_high = vrail_high[length(vrail_high) - 1]
  let vend_low = vrail_low[length(vrail_low) - 1]
  if abs(vend_high - vquarter_high) < 1e-3 & abs(vend_low - vquarter_low) < 1e-3
    break
  end
  let const.tstop = tstop * 4
  let const.count = count + 1
end

let vrail = vrail_high
wrdata removal_high.dat vrail
let vrail = vrail_low
wrdata removal_low.dat vrail
.endc
.end
