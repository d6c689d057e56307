pump output current noise with both sources on and with both off, trim @TRIM@, vctrl @VCTRL@ V
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ib_cp ib_ring bias
* the ring's bias diode on ib_ring
XMLR ib_ring ib_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfd outputs and static controls through 1 kOhm (logic drivers)
Vup ups 0 {vdd}
Rup ups up 1k
Vupb upbs 0 0
Rupb upbs upb 1k
Vdn dns 0 {vdd}
Rdn dns dn 1k
Vdnb dnbs 0 0
Rdnb dnbs dnb 1k
Vt0 t0s 0 @VT0@
Rt0 t0s trim0 1k
Vt1 t1s 0 @VT1@
Rt1 t1s trim1 1k
Vt2 t2s 0 @VT2@
Rt2 t2s trim2 1k
Vt3 t3s 0 @VT3@
Rt3 t3s trim3 1k
Vh hs 0 0
Rh hs hold 1k
Vh0 h0s 0 {vdd}
Rh0 h0s hsel0 1k
Vh1 h1s 0 0
Rh1 h1s hsel1 1k
Xcp vdd 0 up upb dn dnb trim0 trim1 trim2 trim3 hold hsel0 hsel1 ib_cp vctrl cp

* vctrl held at the operating point; the meter reads the pump's output current noise
Vctl vctrl 0 @VCTRL@
Hctl octl 0 Vctl 1

* R1 of a second filter, from the current with 0.1 V across it
Vr1 r1a 0 {@VCTRL@ + 0.1}
Xlf r1a 0 lf
Vn1 xlf.n1 0 @VCTRL@

Vin vin 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
op
set vddv = "$&v(vdd)"
let r1_ohm = abs(0.1/i(vr1))
echo "NOISEFIT r1 $&r1_ohm"
let icp_on = i(vctl)
echo "NOISEFIT icp_on $&icp_on"
noise v(octl) vin dec 10 1k 1g
setplot noise1
write @RAW_ON@
alter vup dc = 0
alter vupb dc = $vddv
alter vdn dc = 0
alter vdnb dc = $vddv
op
let icp_off = i(vctl)
echo "NOISEFIT icp_off $&icp_off"
noise v(octl) vin dec 10 1k 1g
setplot noise3
write @RAW_OFF@
echo fit_done
.endc
.end
