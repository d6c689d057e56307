pump_dev_pulse: pfd-like up/dn pulses through kit inverters into cp + lf: charge per cycle and ripple
* up leads dn by dt (dn leads for dt < 0); both end 0.2 ns after the later one rises (the pfd's reset), period 20 ns.
* Each of up, upb, dn, dnb comes from a pulse source (50 ps edges) through two kit inverters.
.option method=trap
.param dt=1n trst=0.2n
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
.param tu={5n+max(-dt,0)} wu={max(dt,0)+trst} td={5n+max(dt,0)} wd={max(-dt,0)+trst}
VPU pu 0 pulse(0 {vdd} {tu} 50p 50p {wu} 20n)
VPUB pub 0 pulse({vdd} 0 {tu} 50p 50p {wu} 20n)
VPD pd 0 pulse(0 {vdd} {td} 50p 50p {wd} 20n)
VPDB pdb 0 pulse({vdd} 0 {td} 50p 50p {wd} 20n)
XBU pu up vdd bbuf
XBUB pub upb vdd bbuf
XBD pd dn vdd bbuf
XBDB pdb dnb vdd bbuf
VT0 t0 0 {vdd}
VT1 t1 0 0
VT2 t2 0 {vdd}
VT3 t3 0 0
VH hold 0 0
VS0 hs0 0 0
VS1 hs1 0 0
XCP vddc 0 up upb dn dnb t0 t1 t2 t3 hold hs0 hs1 ibcp vcp cp
VM vcp vctrl 0
XLF vctrl 0 lf
.ic v(vctrl)=0.8 v(xlf.n1)=0.8 v(vcp)=0.8
* trim 5 (20 uA); charge = integral of the current into lf over cycles 2-6, per cycle; ideal
* Icp*dt. Names: d then dt in ns (m: dn leads; p: the point).
.control
set num_threads=1
set dl = ( 0 0.2n 1n 5n -1n )
set nl = ( d0 d0p2 d1 d5 dm1 )
let k = 1
while k le 5
  set kk = "$&k"
  set d = $dl[$kk]
  set nm = $nl[$kk]
  alterparam dt=$d
  reset
  tran 10p 125n
  meas tran q_fc integ i(VM) from=25n to=125n
  let qpc = q_fc*1e15/5
  meas tran v1 find v(xlf.n1) at=25n
  meas tran v2 find v(xlf.n1) at=124.9n
  meas tran vpp pp v(vctrl) from=105n to=125n
  meas tran idd avg i(VDDC) from=25n to=125n
  let dv = (v2-v1)*1e3/5
  let vppm = vpp*1e3
  let pw = -idd*v(vddc)[0]*1e3
  echo "q_fc_$nm = $&qpc"
  echo "dvc1_mv_$nm = $&dv"
  echo "ripple_mv_$nm = $&vppm"
  echo "cp_power_mw_$nm = $&pw"
  let k = k + 1
end
.endc
.end
