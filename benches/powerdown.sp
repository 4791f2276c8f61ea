powerdown bench
* VDD held at 0 V; each bus pin ramped from 0 V in turn, the others at 0 V.
* The ramp ends at 1.2 V, or at the corner's VDD where a live block drives the bus higher.

* bias cell and bus cells on one VBIAS
xbias vbias vdd 0 ipso_wellbias_1
xbuf 0 0 zbuf vbias vdd 0 ipso_ebufn_fs_4
vzbuf zbuf 0 0

* kit cell on the same dead rail
xkit zkit 0 0 vdd 0 sg13g2_ebufn_2
vzkit zkit 0 0

vvdd vdd 0 0

* end of the ramp
vtop top 0 {max(1.2, vdd)}
rtop top 0 1meg

.control
set wr_singlescale
set wr_vecnames
op
let top = v(top)
set vtop = $&top

dc vzbuf 0 $vtop 0.01
let ipin = -i(vzbuf)
wrdata pd_ipso_ebufn_fs_4.dat ipin

dc vzkit 0 $vtop 0.01
let ipin = -i(vzkit)
wrdata pd_sg13g2_ebufn_2.dat ipin
.endc
.end
