fit pfd: delay and reset pulse at zero phase error, into the pump
.include @HEADER@
.include @NETLIST@

* ref and fb rise together at 50 MHz (100 ps edges through 200 Ohm); the pfd drives the
* pump (nominal trim, with its bias block and the filter at 0.8 V) through the wire loads
* of the core. The driver reads the last cycles.
Vdd vdd 0 {vdd}
Vref refs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Rref refs ref 200
Vfb fbs 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
Rfb fbs fb 200
cw_ref ref 0 10f
cw_fb fb 0 10f
Cfbin fb 0 5f                       $ the logic's input

Xpfd vdd 0 ref fb up upb dn dnb pfd
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f

* BIAS, PUMP AND FILTER
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ibc ibr bias
XMRG ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the ring's input diode
cw_ibcp ibc 0 20f
Vt0 t0s 0 @T0@
Rt0 t0s t0 1k
Vt1 t1s 0 @T1@
Rt1 t1s t1 1k
Vt2 t2s 0 @T2@
Rt2 t2s t2 1k
Vt3 t3s 0 @T3@
Rt3 t3s t3 1k
Rhold hold 0 1k
Rhs0 hs0 0 1k
Rhs1 hs1 0 1k
Xcp vdd 0 up upb dn dnb t0 t1 t2 t3 hold hs0 hs1 ibc vctrl cp
Xlf vctrl 0 lf
cw_vctrl vctrl 0 6f

.ic v(vctrl)=0.8 v(xlf.n1)=0.8
.save v(ref) v(fb) v(up) v(dn)
.option method=trap
.control
set num_threads=1
tran 2p 82n 0 10p
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(ref) v(fb) v(up) v(dn)
echo fit_done
.endc
.end
