fit cp: pump currents by trim, compliance, leakage, hold taps and clamp
.include @HEADER@
.include @NETLIST@

* The pump with its bias block and loop filter. Operating points only: up or dn held
* on, the other off. vctrl is forced through 1 mOhm from vvc, whose current is the
* pump's output (into vctrl positive); for the hold taps and the clamp the force is
* opened (1 TOhm) and vctrl settles where the pump puts it.
Vdd vdd 0 {vdd}

* BIAS
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ibc ibr bias
XMRG ibr ibr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ the ring's input diode
cw_ibcp ibc 0 20f
cw_ibring ibr 0 20f

* CONTROLS through 1 kOhm (the logic's and the pfd's drivers stand here)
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
Vhold holds 0 0
Rhold holds hold 1k
Vhs0 hs0s 0 0
Rhs0 hs0s hs0 1k
Vhs1 hs1s 0 0
Rhs1 hs1s hs1 1k

* PUMP AND FILTER
Xcp vdd 0 up upb dn dnb t0 t1 t2 t3 hold hs0 hs1 ibc vctrl cp
Xlf vctrl 0 lf
cw_vctrl vctrl 0 6f
Vvc vcs 0 @VCTRL@
Rforce vcs vctrl 1m

.csparam vddc={vdd}
.option method=trap
.control
set num_threads=1
let on = vddc
let vstep = @VSTEP@

* CURRENT BY TRIM at the nominal vctrl
let t = 0
while t < 16
  let b0 = on*(t - 2*floor(t/2))
  let b1 = on*(floor(t/2) - 2*floor(t/4))
  let b2 = on*(floor(t/4) - 2*floor(t/8))
  let b3 = on*floor(t/8)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  alter vup dc = $&on
  alter vupb dc = 0
  op
  let iu = i(vvc)
  echo "fitval cp.iup $&t $&iu"
  alter vup dc = 0
  alter vupb dc = $&on
  alter vdn dc = $&on
  alter vdnb dc = 0
  op
  let idw = -i(vvc)
  echo "fitval cp.idn $&t $&idw"
  alter vdn dc = 0
  alter vdnb dc = $&on
  let t = t + 1
end

* LEAKAGE: up and dn off
alter vt0 dc = @T0@
alter vt1 dc = @T1@
alter vt2 dc = @T2@
alter vt3 dc = @T3@
op
let il = i(vvc)
echo "fitval cp.leak 0 $&il"

* COMPLIANCE at the nominal trim, vctrl swept 0 .. vdd: idle, up on, dn on (the driver
* takes the idle sweep off the other two, so the clamp's shunt stays out of the sources)
dc vvc 0 $&vddc $&vstep
let i0 = i(vvc)
let vs = v(vcs)
let k = 0
while k < length(i0)
  let a = vs[k]
  let b = i0[k]
  echo "fitval cp.i0_v $&a $&b"
  let k = k + 1
end
alter vup dc = $&on
alter vupb dc = 0
dc vvc 0 $&vddc $&vstep
let iu = i(vvc)
let vs = v(vcs)
let k = 0
while k < length(iu)
  let a = vs[k]
  let b = iu[k]
  echo "fitval cp.iup_v $&a $&b"
  let k = k + 1
end
alter vup dc = 0
alter vupb dc = $&on
alter vdn dc = $&on
alter vdnb dc = 0
dc vvc 0 $&vddc $&vstep
let idw = -i(vvc)
let vs = v(vcs)
let k = 0
while k < length(idw)
  let a = vs[k]
  let b = idw[k]
  echo "fitval cp.idn_v $&a $&b"
  let k = k + 1
end
alter vdn dc = 0
alter vdnb dc = $&on

* HOLD TAPS: vctrl free, hold with each hsel
alter rforce = 1e12
alter vhold dc = $&on
setplot const
let tap = 0
while tap < 3
  let s0 = on*(tap eq 1)
  let s1 = on*(tap eq 2)
  alter vhs0 dc = $&s0
  alter vhs1 dc = $&s1
  op
  let vh = v(vctrl)
  echo "fitval cp.hold_v $&const.tap $&vh"
  let const.tap = const.tap + 1
end

* CLAMP: vctrl free, up held on at the nominal trim
alter vhold dc = 0
alter vhs0 dc = 0
alter vhs1 dc = 0
alter vup dc = $&on
alter vupb dc = 0
op
let vcl = v(vctrl)
echo "fitval cp.clamp_v 0 $&vcl"
echo fit_done
.endc
.end
