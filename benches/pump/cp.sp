pump cp: up/down mismatch over vctrl at the trims in use
.include @HEADER@
.include @NETLIST@

* The fit cp deck's compliance sweeps at each trim: vctrl forced through 1 mOhm, idle, up on
* and dn on. The driver takes the idle sweep off the other two.
Vdd vdd 0 {vdd}

* BIAS
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ibc ibr bias
XMRG ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the ring's input diode
cw_ibcp ibc 0 20f
cw_ibring ibr 0 20f

* CONTROLS through 1 kOhm
Vup ups 0 0
Rup ups up 1k
Vupb upbs 0 {vdd}
Rupb upbs upb 1k
Vdn dns 0 0
Rdn dns dn 1k
Vdnb dnbs 0 {vdd}
Rdnb dnbs dnb 1k
Vt0 t0s 0 0
Rt0 t0s t0 1k
Vt1 t1s 0 0
Rt1 t1s t1 1k
Vt2 t2s 0 0
Rt2 t2s t2 1k
Vt3 t3s 0 0
Rt3 t3s t3 1k
Rhold hold 0 1k
Rhs0 hs0 0 1k
Rhs1 hs1 0 1k

* PUMP AND FILTER
Xcp vdd 0 up upb dn dnb t0 t1 t2 t3 hold hs0 hs1 ibc vctrl cp
Xlf vctrl 0 lf
cw_vctrl vctrl 0 6f
Vvc vcs 0 0.8
Rforce vcs vctrl 1m

.csparam vddc={vdd}
.option method=trap
.control
set num_threads=1
let on = vddc
@TRIMS@
echo pump_done
.endc
.end
