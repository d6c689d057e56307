pump lock: pfd, cp and lf in integer lock at @VLOCK@ V, trim @TRIM@
.include @HEADER@
.include @NETLIST@

* REF and fb are 50 MHz pulse trains with 100 ps edges through 200 Ohm and the core's wire
* loads, and each run delays fb's source by its own offset. The pump takes ib from the bias
* block, and vctrl starts at the lock voltage with C1 charged to it. Cring stands for the ring's
* control input: the imaginary part of its admittance at 50 MHz at the lock point, which the
* kvco deck measured with the ring at its band. Vout reads the pump's current into vctrl.
Vdd vdd 0 {vdd}

* Vgrid drives nothing. Its corners are breakpoints that hold the time step to 10 ps from just
* before each REF edge to past the end of the pump's pulses, and to 200 ps elsewhere. With a
* plain ceiling the pulses' charge, and so the drift, moved with the step size.
Vgrid grid 0 pwl(@GRID@)
Rgrid grid 0 1meg

* REFERENCE AND FEEDBACK
Vref refs 0 pulse(0 {vdd} @TREF@ 100p 100p 9.9n 20n)
Rref refs ref 200
Vfb fbs 0 pulse(0 {vdd} @TFB@ 100p 100p 9.9n 20n)
Rfb fbs fb 200
cw_ref ref 0 10f
cw_fb fb 0 10f
Cfbin fb 0 5f                       $ the logic's input
Xpfd vdd 0 ref fb up upb dn dnb pfd
cw_up up 0 2f
cw_upb upb 0 2f
cw_dn dn 0 2f
cw_dnb dnb 0 2f

* BIAS
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ibc ibr bias
XMRG ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ the ring's input diode
cw_ibcp ibc 0 20f
cw_ibring ibr 0 20f

* PUMP, FILTER AND RING INPUT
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
Xcp vdd 0 up upb dn dnb t0 t1 t2 t3 hold hs0 hs1 ibc vcp cp
Vout vcp vctrl 0
Xlf vctrl 0 lf
cw_vctrl vctrl 0 6f
Cring vctrl 0 @CRING@

.ic v(vctrl)=@VLOCK@ v(xlf.n1)=@VLOCK@
.save v(vctrl) i(vout) v(ref) v(fb)
.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@RUNS@
echo pump_done
.endc
.end
