pump_dev_clamp: the loop pushed up (up 18 ns of every 20 ns, trim 15, 40 uA) into the loop filter
* from vctrl = 1.2 V: how far the clamp lets vctrl go, and where it settles (the loss-of-lock case).
* 10 ps steps: at 20 ps the slow corner stops with 'timestep too small' at a dn edge.
.option method=trap
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VEN en 0 {vdd}
XB vdd 0 en ibcp ibring bias
XLR ibring ibring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
.subckt binv a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt bbuf a y vdd
X1 a m vdd binv
X2 m y vdd binv
.ends
VPU pu 0 pulse(0 {vdd} 2n 50p 50p 18n 20n)
VPUB pub 0 pulse({vdd} 0 2n 50p 50p 18n 20n)
VPD pd 0 pulse(0 {vdd} 19.8n 50p 50p 0.2n 20n)
VPDB pdb 0 pulse({vdd} 0 19.8n 50p 50p 0.2n 20n)
XBU pu up vddc bbuf
XBUB pub upb vddc bbuf
XBD pd dn vddc bbuf
XBDB pdb dnb vddc bbuf
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 {vdd}
VH hold 0 0
VS0 hs0 0 0
VS1 hs1 0 0
XCP vddc 0 up upb dn dnb t0 t1 t2 t3 hold hs0 hs1 ibcp vcp cp
VM vcp vctrl 0
XLF vctrl 0 lf
.ic v(vctrl)=1.2 v(xlf.n1)=1.2 v(vcp)=1.2
.control
set num_threads=1
tran 10p 600n
meas tran vmax_all max v(vctrl)
meas tran vmax_late max v(vctrl) from=400n to=600n
meas tran vavg_late avg v(vctrl) from=400n to=600n
meas tran vc1_end find v(xlf.n1) at=599n
echo "clamp_vmax_v = $&vmax_all"
echo "clamp_vmax_late_v = $&vmax_late"
meas tran vmax_first max v(vctrl) from=0 to=100n
echo "clamp_vmax_first100ns_v = $&vmax_first"
echo "clamp_vavg_late_v = $&vavg_late"
echo "clamp_vc1_end_v = $&vc1_end"
.endc
.end
