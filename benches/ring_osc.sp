ring_osc: the drawn ring alone, top band at the window's top
.option method=trap klu

* ib from vdd through a res_high_po of about 110 kOhm (9.9 uA into the ring's diode at tt, as
* the bias block gives it); vctrl at 1.15 V through 5 kOhm, band code 7 through 2 kOhm
Vdd vdd 0 {vdd}
XRIB vdd ib 0 sky130_fd_pr__res_high_po w=0.35 l=118
Cwib ib 0 20f                                  $ bias to ring, about 100 um
Vctl vcs 0 1.15
Rctl vcs vctrl 5k
Vb b 0 {vdd}
Rb0 b b0 2k
Rb1 b b1 2k
Rb2 b b2 2k

.ic v(xdut.ra1)=0 v(xdut.rb1)={vdd}
XDUT vdd 0 vctrl b0 b1 b2 ib ck ring

* ck into the mmd's first cell, div2 and sel, about 30 fF with its wire
Cck ck 0 30f

.save v(ck) v(ib) v(vdd)
.control
set num_threads=1
tran 5p 60n 0 20p
meas tran vsup find v(vdd) at=1n
let vh = vsup/2
meas tran t1 when v(ck)=$&vh rise=12
meas tran t2 when v(ck)=$&vh rise=32
meas tran vib find v(ib) at=50n
let f = 20/(t2 - t1)/1e6
echo "f_top_mhz = $&f"
rusage all
.endc
.end
