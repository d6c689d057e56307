mmd bench: ratio word sequence, latency, word setup window, top frequency, long cycles
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* PARAMETERS
* ftop is the ring's top band with vctrl at the pump's clamp (0.708 vdd) plus 7 %: 970, 1211
* and 1492 MHz were measured at slow, tt and fast, and the corner is told apart by its supply.
* part 0 runs all four parts.
.param fck=749e6 ftop={vdd > 1.85 ? 1.6e9 : (vdd < 1.75 ? 1.04e9 : 1.3e9)}
.param lfsr=1 ca=11 cb=12 tcw=1 part=0

* supplies ramp in 2 ns and each transient starts from zero (uic): the dynamic nodes give the
* operating point no unique answer
Vdd vdd 0 pwl(0 0 2n {vdd})
Vdl vdl 0 pwl(0 0 2n {vdd})

* CK
* a pulse source through two inverters sized like the ring's output stage, on their own
* supply, so the mmd's supply current is its own
Vck cks 0 pulse(0 {vdd} 1n 50p 50p {0.5/fck-50p} {1/fck})
XPa ckb cks vdl vdl sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa ckb cks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb ck ckb vdl vdl sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb ck ckb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DIVIDER
Xm vdd 0 ck p0 p1 p2 p3 p4 fb mmd
Cfb fb 0 20f                                   $ pfd and wire; the word source's clock pins add the rest

* WORD SOURCE
* Kit flip-flops clocked by fb, like the logic: x^6 + x^5 + 1 with xnor feedback (all ones is
* the locked state, and the flops power up at zero). With lfsr = 0 the asynchronous set and
* reset hold word ca, and cb from tcw on.
Xq0 fb d0 rb0 sb0 0 0 vdl vdl q0 qn0 sky130_fd_sc_hd__dfbbp_1
Xq1 fb q0 rb1 sb1 0 0 vdl vdl q1 qn1 sky130_fd_sc_hd__dfbbp_1
Xq2 fb q1 rb2 sb2 0 0 vdl vdl q2 qn2 sky130_fd_sc_hd__dfbbp_1
Xq3 fb q2 rb3 sb3 0 0 vdl vdl q3 qn3 sky130_fd_sc_hd__dfbbp_1
Xq4 fb q3 rb4 sb4 0 0 vdl vdl q4 qn4 sky130_fd_sc_hd__dfbbp_1
Xq5 fb q4 vdl vdl 0 0 vdl vdl q5 qn5 sky130_fd_sc_hd__dfbbp_1
Xfx q5 q4 0 0 vdl vdl d0 sky130_fd_sc_hd__xnor2_1
Xw0 q0 0 0 vdl vdl p0 sky130_fd_sc_hd__buf_2
Xw1 q1 0 0 vdl vdl p1 sky130_fd_sc_hd__buf_2
Xw2 q2 0 0 vdl vdl p2 sky130_fd_sc_hd__buf_2
Xw3 q3 0 0 vdl vdl p3 sky130_fd_sc_hd__buf_2
Xw4 q4 0 0 vdl vdl p4 sky130_fd_sc_hd__buf_2
Cw0 p0 0 20f                                   $ logic to mmd, about 100 um each
Cw1 p1 0 20f
Cw2 p2 0 20f
Cw3 p3 0 20f
Cw4 p4 0 20f

* SET AND RESET
* bit i of the word: reset held low where it is 0, set held low where it is 1
.param a0={ca%2} a1={floor(ca/2)%2} a2={floor(ca/4)%2} a3={floor(ca/8)%2} a4={floor(ca/16)%2}
.param b0={cb%2} b1={floor(cb/2)%2} b2={floor(cb/4)%2} b3={floor(cb/8)%2} b4={floor(cb/16)%2}
Vr0 rb0 0 pwl(0 {vdd*(lfsr+a0>0)} {tcw} {vdd*(lfsr+a0>0)} {tcw+100p} {vdd*(lfsr+b0>0)})
Vs0 sb0 0 pwl(0 {vdd*(lfsr+1-a0>0)} {tcw} {vdd*(lfsr+1-a0>0)} {tcw+100p} {vdd*(lfsr+1-b0>0)})
Vr1 rb1 0 pwl(0 {vdd*(lfsr+a1>0)} {tcw} {vdd*(lfsr+a1>0)} {tcw+100p} {vdd*(lfsr+b1>0)})
Vs1 sb1 0 pwl(0 {vdd*(lfsr+1-a1>0)} {tcw} {vdd*(lfsr+1-a1>0)} {tcw+100p} {vdd*(lfsr+1-b1>0)})
Vr2 rb2 0 pwl(0 {vdd*(lfsr+a2>0)} {tcw} {vdd*(lfsr+a2>0)} {tcw+100p} {vdd*(lfsr+b2>0)})
Vs2 sb2 0 pwl(0 {vdd*(lfsr+1-a2>0)} {tcw} {vdd*(lfsr+1-a2>0)} {tcw+100p} {vdd*(lfsr+1-b2>0)})
Vr3 rb3 0 pwl(0 {vdd*(lfsr+a3>0)} {tcw} {vdd*(lfsr+a3>0)} {tcw+100p} {vdd*(lfsr+b3>0)})
Vs3 sb3 0 pwl(0 {vdd*(lfsr+1-a3>0)} {tcw} {vdd*(lfsr+1-a3>0)} {tcw+100p} {vdd*(lfsr+1-b3>0)})
Vr4 rb4 0 pwl(0 {vdd*(lfsr+a4>0)} {tcw} {vdd*(lfsr+a4>0)} {tcw+100p} {vdd*(lfsr+b4>0)})
Vs4 sb4 0 pwl(0 {vdd*(lfsr+1-a4>0)} {tcw} {vdd*(lfsr+1-a4>0)} {tcw+100p} {vdd*(lfsr+1-b4>0)})

.csparam fckc={fck}
.csparam ftopc={ftop}
.csparam vddc={vdd}
.csparam partc={part}
.csparam cac={ca}
.csparam cbc={cb}
.option method=trap
.save v(fb) v(ck) v(p0) v(p1) v(p2) v(p3) v(p4) i(Vdd)

.control
set num_threads=1
setplot const
let vh = vddc/2
* alterparam and reset recompute the csparams: keep the deck's values
let fck0 = fckc
let ca0 = cac
let cb0 = cbc
let nbad = 0
let nbadtop = 0
let nbadv4 = 0
let nwin = 0
let fnow = fck0
let pfound = -1
let pmix = 0
let t3 = 0
let pw = 0
let nseen = 0
let offmin = 100
let offmax = -100
let do1 = (partc eq 0) + (partc eq 1)
let do2 = (partc eq 0) + (partc eq 2)
let do3 = (partc eq 0) + (partc eq 3)
let do4 = (partc eq 0) + (partc eq 4)

* 1 AND 2: WORD SEQUENCE
* The LFSR gives every code 0..31 once in 63 cycles, with every kind of step; 70 fb edges
* after a 20 ns start at fck, then at ftop. The word is read from the pins in the middle of
* each cycle, and cycle k (fb edge k to k+1) is checked against the word read p cycles earlier.
let run = 0
while run lt 2
  let go = do1
  let const.fnow = fck0
  if run eq 1
    let go = do2
    let const.fnow = ftopc
  end
  if go gt 0
    alterparam lfsr=1
    alterparam fck=$&const.fnow
    reset
    let tsim = 20n + 70*18/const.fnow
    let tmax = 1/(30*const.fnow)
    tran 10p $&tsim 0 $&tmax uic
    let te = vector(72)
    let wd = vector(72)
    let seen = vector(32)*0
    let nd = vector(72)
    let k = 0
    while k lt 72
      let kk = k + 2
      meas tran tk when v(fb)=$&const.vh rise=$&kk
      let te[k] = tk
      let k = k + 1
    end
    let k = 0
    while k lt 71
      let tm = (te[k] + te[k+1])/2
      meas tran w0 find v(p0) at=$&tm
      meas tran w1 find v(p1) at=$&tm
      meas tran w2 find v(p2) at=$&tm
      meas tran w3 find v(p3) at=$&tm
      meas tran w4 find v(p4) at=$&tm
      let w = (w0 gt const.vh) + 2*(w1 gt const.vh) + 4*(w2 gt const.vh) + 8*(w3 gt const.vh) + 16*(w4 gt const.vh)
      let seen[w] = 1
      let wd[k] = max(w, 4)
      let nd[k] = (te[k+1] - te[k])*const.fnow
      let k = k + 1
    end
    * latency: the p (1..3) whose words match the most cycles
    let best = -1
    let bestbad = 1000
    let p = 1
    while p le 3
      let bad = 0
      let k = 3
      while k lt 71
        if abs(nd[k] - wd[k-p]) gt 0.1
          let bad = bad + 1
        end
        let k = k + 1
      end
      if bad lt bestbad
        let bestbad = bad
        let best = p
      end
      let p = p + 1
    end
    let bad2 = 0
    let k = 3
    while k lt 71
      if abs(nd[k] - wd[k-2]) gt 0.1
        let bad2 = bad2 + 1
        let ndk = nd[k]
        let wdk = wd[k-2]
        echo "wrong cycle $&k: $&ndk ck periods for word $&wdk"
      end
      let k = k + 1
    end
    if run eq 0
      let const.nbad = bad2
      let const.pfound = best
      let const.nseen = mean(seen)*32
      let ta = te[10]
      let tb = te[40]
      meas tran iav avg i(Vdd) from=$&ta to=$&tb
      let const.pw = -iav*const.vddc*1e3
    else
      let const.nbadtop = bad2
    end
    destroy
    setplot const
  end
  let run = run + 1
end
if do1 gt 0
  echo "wrong_counts = $&nbad"
  echo "latency_p = $&pfound"
  echo "codes_seen = $&nseen"
  echo "power_mw = $&pw"
end
if do2 gt 0
  let ftop_mhz = ftopc/1e6
  echo "ftop_mhz = $&ftop_mhz"
  echo "top_wrong_counts = $&nbadtop"
end

* 3: N = 11 HELD AT 380 MHZ
* eight cycles of 29 ns each, for the banks' hold (run it at ff, 125 C, 1.71 V with mismatch)
if do3 gt 0
  alterparam lfsr=0
  alterparam ca=11
  alterparam cb=11
  alterparam fck=380e6
  reset
  tran 10p 400n 0 60p uic
  let k = 0
  let nb = 0
  while k lt 8
    let kk = k + 2
    let kn = k + 3
    meas tran ta when v(fb)=$&const.vh rise=$&kk
    meas tran tb when v(fb)=$&const.vh rise=$&kn
    let n = (tb - ta)*380e6
    if abs(n - 11) gt 0.1
      let nb = nb + 1
    end
    let k = k + 1
  end
  let const.nbadv4 = nb
  destroy
  setplot const
  echo "hold_wrong_counts = $&nbadv4"
end

* 4: WORD STEP SWEPT ACROSS ONE CYCLE
* the step reaches the pins at offsets near both ends of a cycle (and one in the middle);
* every cycle after it must be ca or cb, and the first cb shows the latency of that offset
if do4 gt 0
  alterparam lfsr=0
  alterparam ca=$&ca0
  alterparam cb=$&ca0
  alterparam fck=$&fck0
  alterparam tcw=1
  reset
  tran 10p 120n 0 30p uic
  meas tran t3 when v(fb)=$&const.vh rise=3
  let const.t3 = t3
  destroy
  setplot const
  let cyc = ca0/fck0
  let offs = vector(12)
  let offs[0] = -0.4n
  let offs[1] = -0.2n
  let offs[2] = -0.1n
  let offs[3] = 0
  let offs[4] = 0.1n
  let offs[5] = 0.3n
  let offs[6] = cyc/2
  let offs[7] = cyc - 0.6n
  let offs[8] = cyc - 0.4n
  let offs[9] = cyc - 0.3n
  let offs[10] = cyc - 0.2n
  let offs[11] = cyc - 0.1n
  let j = 0
  while j lt 12
    let tc = t3 + cyc + offs[j] - 0.45n
    alterparam cb=$&cb0
    alterparam tcw=$&tc
    reset
    let tsim = tc + 6*max(ca0, cb0)/fck0 + 2n
    tran 10p $&tsim 0 30p uic
    meas tran tp when v(p0)=$&const.vh cross=1 from=$&const.tc
    let te = vector(8)
    let k = 0
    let tlast = 0
    let kl = 0
    while k lt 8
      let kk = k + 2
      meas tran tk when v(fb)=$&const.vh rise=$&kk
      let te[k] = tk
      if tk lt tp
        let tlast = tk
        let kl = k
      end
      let k = k + 1
    end
    let offc = (tp - tlast)*1e9
    let pl = -1
    let k = kl
    let kend = kl + 4
    while k lt kend
      let n = (te[k+1] - te[k])*const.fck0
      let isa = abs(n - const.ca0) lt 0.1
      let isb = abs(n - const.cb0) lt 0.1
      if isa + isb eq 0
        let const.pmix = const.pmix + 1
      end
      if isb
        if pl lt 0
          let pl = k - kl
        end
      end
      let k = k + 1
    end
    echo "sweep: change $&offc ns after the fb edge, first new cycle p = $&pl"
    if pl eq 2
      if const.offmin gt offc
        let const.offmin = offc
      end
      if const.offmax lt offc
        let const.offmax = offc
      end
    end
    destroy
    setplot const
    let j = j + 1
  end
  echo "mixed_cycles = $&pmix"
  echo "p2_window_from_ns = $&offmin"
  echo "p2_window_to_ns = $&offmax"
end
.endc
.end
