mmd bench: ratio counts, power, ck input capacitance, ratio change swept across the fb cycle
* ck: a pulse source through two inverters sized like the ring's output stage (their
*     own supply, so the mmd's supply current is the block's alone; a 0 V source
*     senses the current into the ck pin).
* p0..p4: sources with 100 ps edges through 1 kOhm; fb loaded with 30 fF (logic + pfd).
* part = 0 runs all; 1 counts every code at fck; 2 power at 700 MHz, N = 12, and the
* ck input capacitance; 3 the change of the word from ca to cb swept across one fb
* cycle (and tend past its end) in steps of tstep, at fck.
* Latency p: the word the logic presents after fb rising edge k sets the fb cycle from
* rising edge k+p to rising edge k+p+1. The sweep prints, for each change time (offset
* from the last fb rising edge before it, at half supply on the pin), the lengths of the
* five cycles from that edge and the p it shows, and counts cycles that are neither the
* old nor the new ratio (mixed_cycles).
.param fck=749e6 code=12 ca=11 cb=12 tcw=1u part=0 tstep=0.3n tend=0.2n
* supplies ramp up in 2 ns and the transient starts from zero (uic): the divider's
* dynamic nodes give the operating-point search no unique answer
Vdd vdd 0 pwl(0 0 2n {vdd})
Vdr vdr 0 pwl(0 0 2n {vdd})
Vck cks 0 pulse(0 {vdd} 0.2n 50p 50p {0.5/fck-50p} {1/fck})
XPa ckb cks vdr vdr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa ckb cks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb ckd ckb vdr vdr sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNb ckd ckb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsen ckd ck 0
* bit sources: before tcw the word is code (part 1, 2) or ca (part 3), after tcw it is cb
Vb0 s0 0 pulse({vdd*(code-2*floor(code/2))} {vdd*(cb-2*floor(cb/2))} {tcw} 100p 100p 1u 2u)
Vb1 s1 0 pulse({vdd*(floor(code/2)-2*floor(code/4))} {vdd*(floor(cb/2)-2*floor(cb/4))} {tcw} 100p 100p 1u 2u)
Vb2 s2 0 pulse({vdd*(floor(code/4)-2*floor(code/8))} {vdd*(floor(cb/4)-2*floor(cb/8))} {tcw} 100p 100p 1u 2u)
Vb3 s3 0 pulse({vdd*(floor(code/8)-2*floor(code/16))} {vdd*(floor(cb/8)-2*floor(cb/16))} {tcw} 100p 100p 1u 2u)
Vb4 s4 0 pulse({vdd*floor(code/16)} {vdd*floor(cb/16)} {tcw} 100p 100p 1u 2u)
R0 s0 p0 1k
R1 s1 p1 1k
R2 s2 p2 1k
R3 s3 p3 1k
R4 s4 p4 1k
Xm vdd 0 ck p0 p1 p2 p3 p4 fb mmd
Cfb fb 0 30f
.csparam fckc={fck}
.csparam cac={ca}
.csparam cbc={cb}
.csparam vddc={vdd}
.csparam partc={part}
.csparam tstepc={tstep}
.csparam tendc={tend}
.option method=trap
.tran 20p 100n 0 20p uic
.control
set num_threads=1
setplot const
let vh = vddc/2
let tck = 1/fckc
let fck0 = fckc
* scalars that the loops update live in the const plot: create them here
let nbad = 0
let pwmin = 1
let tstop = 0
let tk = 0
let nmix = 0
let offsw = -1
let pprev = -1
let pmin = 9
let pmax = 0
let off = 0.05n
let tval = 0
let do1 = (partc eq 0) + (partc eq 1)
let do2 = (partc eq 0) + (partc eq 2)
let do3 = (partc eq 0) + (partc eq 3)
* ------------------------------------------------ 1: every code, three cycles after start-up
if do1 gt 0
  foreach c 0 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let nexp = $c
    if $c lt 4
      let nexp = 4
    end
    let const.tstop = 30n + 7*nexp*const.tck
    alterparam code=$c
    alterparam cb=$c
    reset
    tran 20p $&const.tstop 0 20p uic
    meas tran e2 when v(fb)=$&const.vh rise=4
    meas tran e3 when v(fb)=$&const.vh rise=5
    meas tran e4 when v(fb)=$&const.vh rise=6
    meas tran e5 when v(fb)=$&const.vh rise=7
    meas tran f4 when v(fb)=$&const.vh fall=6
    meas tran vmx max v(fb) from=$&e3 to=$&e5
    meas tran vmn min v(fb) from=$&e3 to=$&e5
    let n1 = (e3-e2)/const.tck
    let n2 = (e4-e3)/const.tck
    let n3 = (e5-e4)/const.tck
    let ok = (abs(n1-nexp) lt 0.05) * (abs(n2-nexp) lt 0.05) * (abs(n3-nexp) lt 0.05)
    if ok = 0
      let const.nbad = const.nbad + 1
    end
    let pw = f4 - e4
    if pw lt 0
      let pw = f4 - e3
    end
    if pw lt const.pwmin
      let const.pwmin = pw
    end
    let pwn = pw*1e9
    echo "count: code $c expect $&nexp cycles $&n1 $&n2 $&n3 ok $&ok fb_high_ns $&pwn fb_max $&vmx fb_min $&vmn"
    destroy
    setplot const
  end
  let fb_pw_min_ns = pwmin*1e9
  echo "wrong_counts = $&nbad"
  echo "fb_pw_min_ns = $&fb_pw_min_ns"
end
* ------------------------------------------------ 2: power at 700 MHz, N = 12; ck input capacitance
if do2 gt 0
  alterparam fck=700e6
  alterparam code=12
  alterparam cb=12
  reset
  tran 20p 110n 0 20p uic
  meas tran g2 when v(fb)=$&const.vh rise=2
  meas tran g4 when v(fb)=$&const.vh rise=4
  meas tran iav avg i(Vdd) from=$&g2 to=$&g4
  let power_mw = -iav*const.vddc*1e3
  echo "power_mw = $&power_mw"
  * charge into the ck pin over the rising half of 12 consecutive ck periods
  let qsum = 0
  let k = 0
  let tc7 = 1/700e6
  let vlo = 0.05*const.vddc
  while k lt 12
    let ta = g2 + k*tc7
    meas tran tr when v(ck)=$&vlo rise=1 from=$&ta
    let t1 = tr - 30p
    let t2 = tr + tc7/2
    meas tran q integ i(Vsen) from=$&t1 to=$&t2
    let qsum = qsum + q
    let k = k + 1
  end
  let ck_cin_ff = qsum/12/const.vddc*1e15
  echo "ck_cin_ff = $&ck_cin_ff"
  destroy
  setplot const
  alterparam fck=$&const.fck0
end
* ------------------------------------------------ 3: word change ca -> cb swept across one fb cycle
if do3 gt 0
  let cmax = cac
  if cbc gt cac
    let cmax = cbc
  end
  alterparam code=$&cac
  alterparam cb=$&cbc
  alterparam tcw=1u
  reset
  let tstop0 = 4*cac*tck + 20n
  tran 20p $&tstop0 0 20p uic
  meas tran tk3 when v(fb)=$&vh rise=3
  let const.tk = tk3
  destroy
  setplot const
  let cyc = cac*tck
  let tstop = tk + 6*cmax*tck + 2n + tendc
  while off lt cyc + tendc
    let tval = tk + off - 50p
    alterparam tcw = $&tval
    reset
    tran 20p $&const.tstop 0 20p uic
    meas tran e3 when v(fb)=$&const.vh rise=3
    meas tran e4 when v(fb)=$&const.vh rise=4
    meas tran e5 when v(fb)=$&const.vh rise=5
    meas tran e6 when v(fb)=$&const.vh rise=6
    meas tran e7 when v(fb)=$&const.vh rise=7
    meas tran e8 when v(fb)=$&const.vh rise=8
    let cy = vector(5)
    let cy[0] = (e4-e3)/const.tck
    let cy[1] = (e5-e4)/const.tck
    let cy[2] = (e6-e5)/const.tck
    let cy[3] = (e7-e6)/const.tck
    let cy[4] = (e8-e7)/const.tck
    let c0 = cy[0]
    let c1 = cy[1]
    let c2 = cy[2]
    let c3 = cy[3]
    let c4 = cy[4]
    let pl = -1
    let i = 0
    while i lt 5
      let isa = abs(cy[i] - const.cac) lt 0.1
      let isb = abs(cy[i] - const.cbc) lt 0.1
      if isa = 0
        if isb = 0
          let const.nmix = const.nmix + 1
        end
      end
      if isb
        if pl lt 0
          let pl = i
        end
      end
      let i = i + 1
    end
    let offn = (const.tval + 50p - e3)*1e9
    echo "sweep: off_ns $&offn cycles $&c0 $&c1 $&c2 $&c3 $&c4 p $&pl"
    if pl lt const.pmin
      let const.pmin = pl
    end
    if pl gt const.pmax
      let const.pmax = pl
    end
    if const.pprev = 2
      if pl = 3
        let const.offsw = offn
      end
    end
    let const.pprev = pl
    let const.off = const.off + const.tstepc
    destroy
    setplot const
  end
  echo "mixed_cycles = $&nmix"
  echo "latency_min = $&pmin"
  echo "latency_max = $&pmax"
  echo "switch_off_ns = $&offsw"
end
.endc
.end
