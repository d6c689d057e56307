fit lf: impedance of the vctrl node from an ac run
.include @HEADER@
.include @NETLIST@

* The filter with what else hangs on vctrl in the loop: the idle pump (trim nominal, up,
* dn and hold low) and the ring's control input (band 4), each with its bias, and the
* wire. A unit ac current goes into vctrl, so v(vctrl) is the impedance. 1 GOhm to a
* 0.8 V source gives vctrl its operating point; the driver's fit takes its conductance.
Vdd vdd 0 {vdd}

* BIAS
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ibc ibr bias
cw_ibcp ibc 0 20f
cw_ibring ibr 0 20f

* PUMP idle
Rup up 0 1k
Vupb upbs 0 {vdd}
Rupb upbs upb 1k
Rdn dn 0 1k
Vdnb dnbs 0 {vdd}
Rdnb dnbs dnb 1k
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

* RING control input
Rb0 b0 0 1k
Rb1 b1 0 1k
Vb2 b2s 0 {vdd}
Rb2 b2s b2 1k
Xring vdd 0 vctrl b0 b1 b2 ibr ck ring
Cck ck 0 30f

* FILTER
Xlf vctrl 0 lf
cw_vctrl vctrl 0 6f
Vop vops 0 0.8
Rop vops vctrl 1G
Iac 0 vctrl dc 0 ac 1

.option method=trap
.control
set num_threads=1
ac dec 10 @FSTART@ @FSTOP@
set wr_singlescale
set wr_vecnames
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata @WAVE@ zr zi
echo fit_done
.endc
.end
