vco: tuning curves of the ring's eight bands
.option method=trap klu

* SUPPLIES
* The ring alone on vdd, so p_700_mw is the ring's power and the ripple of the push run
* reaches the ring only. The dividers' supply rises in 0.5 ns at the start of each transient:
* off at the operating point, their dynamic nodes do not stall it.
Vdd vdd 0 dc {vdd} sin({vdd} 0 50meg)
Vdb vdb 0 {vdd}
Vdl vdl 0 pwl(0 0 0.5n {vdd})

* BIAS
* ib_cp into a copy of the pump's 10-unit input diode; a 0 V source senses ib_ring, and Iib
* adds 10 % of it for the df/dib point
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdb 0 en ib_cp ibb bias
XMIB ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vib ibb ib 0
Iib vdb ib 0
Cwib ib 0 20f                                  $ bias to ring, about 100 um

* CONTROLS
* vctrl through 5 kOhm (the loop filter's impedance order), band bits through 2 kOhm; Vstp
* stays at 0 V until the step run
Vctl vcs 0 0.8
Vstp vst vcs dc 0 pulse(0 0 1 50p 50p 1 2)
Rctl vst vctrl 5k
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Rb0 b0s b0 2k
Rb1 b1s b1 2k
Rb2 b2s b2 2k

* RING
.ic v(xdut.ra1)=0 v(xdut.rb1)={vdd}
XDUT vdd 0 vctrl b0 b1 b2 ib ck ring

* CK LOADS
* the mmd at N = 12, div2 and the selector running with oen high and no request; the
* word, req and oen from the logic through 1 kOhm
Cwck ck 0 20f                                  $ ring to mmd, div2 and sel, about 100 um
Rp0 p0 0 1k
Rp1 p1 0 1k
Rp2 vdl p2 1k
Rp3 vdl p3 1k
Rp4 p4 0 1k
Xmmd vdl 0 ck p0 p1 p2 p3 p4 fb mmd
Cfb fb 0 30f                                   $ pfd, logic and wire
Xdiv2 vdl 0 ck ck2 div2
Cwck2 ck2 0 4f
Rreq req 0 1k
Roen vdl oen 1k
Xsel vdl 0 ck ck2 req oen out sel
Cout out 0 5f                                  $ spine input and wire

.save v(ck) v(vdd) i(vdd) i(vib) v(vctrl)
.control
set num_threads=1
option method=trap
* every vector lives in the const plot, so it survives the transients' own plots
op
set vddv = "$&v(vdd)"
let ibn = i(vib)
set ibv = "$&ibn"
setplot const
destroy all
let vddv = $vddv
let ibnom = $ibv
let ibx = 0.1*ibnom
let vc = vector(5)
let vc[0] = 0.45
let vc[1] = 0.625
let vc[2] = 0.80
let vc[3] = 0.975
let vc[4] = 1.15
let fr = vector(40)*0
let pw = vector(40)*0
let dm = vector(2)*0
* band 0 at 0.45 V runs at 180 MHz (slow) to 362 MHz (fast)
let fg = vector(2)*0
let fg[0] = 150
let fh = vector(2)*0
let fh[0] = 390
let k = 0
while k < 8
  let bit0 = k - 2*floor(k/2)
  let bit1 = floor(k/2) - 2*floor(k/4)
  let bit2 = floor(k/4)
  alter vb0 dc = 0
  alter vb1 dc = 0
  alter vb2 dc = 0
  if bit0 > 0.5
    alter vb0 dc = $vddv
  end
  if bit1 > 0.5
    alter vb1 dc = $vddv
  end
  if bit2 > 0.5
    alter vb2 dc = $vddv
  end
  let j = 0
  while j < 5
    let vcv = vc[j]
    alter vctl dc = $&vcv
    * 14 periods at 0.9 of the last point's frequency plus 3 ns, with a ceiling of 1/50 of
    * a period at 1.3 times it (a point or band runs up to 22 % above the last one)
    let tst = 14/(fg[0]*0.9e6) + 3e-9
    let tmax = 1/(fh[0]*1e6*50)
    let vh = vddv/2
    tran 20p $&tst 0 $&tmax
    meas tran t1 when v(ck)=$&vh rise=4
    meas tran t2 when v(ck)=$&vh rise=12
    meas tran th1 when v(ck)=$&vh fall=1 td=$&t1
    meas tran th2 when v(ck)=$&vh fall=1 td=$&t2
    meas tran t3 when v(ck)=$&vh rise=13
    meas tran iav avg i(vdd) from=$&t1 to=$&t2
    let per = (t2 - t1)/8
    let d1 = (th1 - t1)/per*100
    let d2 = (th2 - t2)/(t3 - t2)*100
    let de = abs((d1 + d2)/2 - 50)
    let const.fr[const.k*5+const.j] = 1/per/1e6
    let const.pw[const.k*5+const.j] = -iav*const.vddv*1000
    let const.dm[0] = max(const.dm[0], de)
    let const.fg[0] = 1/per/1e6
    let const.fh[0] = 1.3/per/1e6
    setplot const
    destroy all
    let j = j + 1
  end
  let fg[0] = fr[k*5]
  let fh[0] = 1.3*fr[k*5]
  let k = k + 1
end

* BAND FIGURES
let k = 0
let ovmin = 1000
let grmax = 0
let kvb = vector(8)*0
while k < 8
  let flo = fr[k*5]
  let fmid = fr[k*5+2]
  let fhi = fr[k*5+4]
  let s0 = (fr[k*5+1] - fr[k*5])/0.175
  let s1 = (fr[k*5+2] - fr[k*5+1])/0.175
  let s2 = (fr[k*5+3] - fr[k*5+2])/0.175
  let s3 = (fr[k*5+4] - fr[k*5+3])/0.175
  let smax = max(max(s0, s1), max(s2, s3))
  let smin = min(min(s0, s1), min(s2, s3))
  let gr = smax/smin
  if gr > grmax
    let grmax = gr
  end
  let kv = (s1 + s2)/2
  let kvb[k] = kv
  if k < 7
    let ov = (fhi - fr[k*5+5])/fr[k*5+5]*100
    if ov < ovmin
      let ovmin = ov
    end
  end
  let k = k + 1
end
let x = fr[0]
echo "f_b0_lo_mhz = $&x"
let x = fr[2]
echo "f_b0_mid_mhz = $&x"
let x = fr[4]
echo "f_b0_hi_mhz = $&x"
let x = kvb[0]
echo "kvco_b0_mhz_v = $&x"
let x = fr[5]
echo "f_b1_lo_mhz = $&x"
let x = fr[7]
echo "f_b1_mid_mhz = $&x"
let x = fr[9]
echo "f_b1_hi_mhz = $&x"
let x = kvb[1]
echo "kvco_b1_mhz_v = $&x"
let x = fr[10]
echo "f_b2_lo_mhz = $&x"
let x = fr[12]
echo "f_b2_mid_mhz = $&x"
let x = fr[14]
echo "f_b2_hi_mhz = $&x"
let x = kvb[2]
echo "kvco_b2_mhz_v = $&x"
let x = fr[15]
echo "f_b3_lo_mhz = $&x"
let x = fr[17]
echo "f_b3_mid_mhz = $&x"
let x = fr[19]
echo "f_b3_hi_mhz = $&x"
let x = kvb[3]
echo "kvco_b3_mhz_v = $&x"
let x = fr[20]
echo "f_b4_lo_mhz = $&x"
let x = fr[22]
echo "f_b4_mid_mhz = $&x"
let x = fr[24]
echo "f_b4_hi_mhz = $&x"
let x = kvb[4]
echo "kvco_b4_mhz_v = $&x"
let x = fr[25]
echo "f_b5_lo_mhz = $&x"
let x = fr[27]
echo "f_b5_mid_mhz = $&x"
let x = fr[29]
echo "f_b5_hi_mhz = $&x"
let x = kvb[5]
echo "kvco_b5_mhz_v = $&x"
let x = fr[30]
echo "f_b6_lo_mhz = $&x"
let x = fr[32]
echo "f_b6_mid_mhz = $&x"
let x = fr[34]
echo "f_b6_hi_mhz = $&x"
let x = kvb[6]
echo "kvco_b6_mhz_v = $&x"
let x = fr[35]
echo "f_b7_lo_mhz = $&x"
let x = fr[37]
echo "f_b7_mid_mhz = $&x"
let x = fr[39]
echo "f_b7_hi_mhz = $&x"
let x = kvb[7]
echo "kvco_b7_mhz_v = $&x"
let fmin = fr[0]
let fmax = fr[39]
let dmax = dm[0]
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_min_pct = $&ovmin"
echo "gain_ratio_max = $&grmax"
echo "duty_err_pct = $&dmax"
let ib_ring_ua = ibnom*1e6
echo "ib_ring_ua = $&ib_ring_ua"

* POWER NEAR 700 MHZ
let best = 1e9
let ibest = 0
let i = 0
while i < 40
  if abs(fr[i] - 700) < best
    let best = abs(fr[i] - 700)
    let ibest = i
  end
  let i = i + 1
end
let p700 = pw[ibest]
let f700 = fr[ibest]
echo "p_700_mw = $&p700"
echo "f_700_mhz = $&f700"

* DF/DIB
* band 4 at 0.80 V, ib_ring +10 %, with the length and ceiling of its point in the sweep
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = $vddv
alter vctl dc = 0.8
alter iib dc = $&ibx
let f0 = fr[22]
let tst = 14/(fr[21]*0.9e6) + 3e-9
let tmax = 1/(fr[21]*1.3e6*50)
let vh = vddv/2
tran 20p $&tst 0 $&tmax
meas tran t1 when v(ck)=$&vh rise=4
meas tran t2 when v(ck)=$&vh rise=12
let fib = 8/(t2 - t1)/1e6
let dfdib = (fib - const.f0)/const.f0*100/10
echo "dfdib_pct_per_pct = $&dfdib"
setplot const
destroy all

* SUPPLY PUSH
* band 4 at 0.80 V with 10 mV of 50 MHz on vdd; each period's frequency is projected on the
* ripple over about four of its cycles, after 20 ns of settling
alter iib dc = 0
alter @vdd[sin] = [ $vddv 0.01 50meg ]
let tst = 106e-9
let tmax = 1/(fr[22]*1e6*200)
tran 10p $&tst 0 $&tmax
let nedge = floor(fr[22]*1e6*80e-9) + 1
let te = vector(nedge)*0
let k = 0
while k < nedge
  let kk = k + 1
  meas tran tk when v(ck)=$&vh rise=$&kk td=20n
  let te[k] = tk
  let k = k + 1
end
let w = 2*3.14159265358979*50e6
let k = 0
let tsum = 0
let fsum = 0
while k < nedge - 1
  let dt = te[k+1] - te[k]
  let tsum = tsum + dt
  let fsum = fsum + 1
  let k = k + 1
end
let fbar = fsum/tsum
let ps = 0
let pc = 0
let k = 0
while k < nedge - 1
  let dt = te[k+1] - te[k]
  let tm = (te[k+1] + te[k])/2
  let ps = ps + (1/dt - fbar)*sin(w*tm)*dt
  let pc = pc + (1/dt - fbar)*cos(w*tm)*dt
  let k = k + 1
end
let push = 2*sqrt(ps*ps + pc*pc)/tsum/1e6/0.01
echo "push_mhz_per_v = $&push"
setplot const
destroy all
alter @vdd[sin] = [ $vddv 0 50meg ]

* VCTRL STEP
* band 4 at 0.80 V, +10 mV at ts through the 5 kOhm; the frequency's settling less that of
* the vctrl pin, each matched by its first moment to one pole
let ts = 14/(fr[22]*1e6) + 3e-9
let tend = ts + 30e-9
let tbeg = ts - 10e-9
alter @vstp[pulse] = [ 0 0.01 $&ts 50p 50p 1 2 ]
let tmax = 1/(fr[22]*1e6*300)
tran 5p $&tend 0 $&tmax
let tlast = tend - 50e-12
meas tran vint integ v(vctrl) from=$&ts to=$&tlast
meas tran vv0 find v(vctrl) at=$&ts
meas tran vv1 find v(vctrl) at=$&tlast
let tauv = (vv1*(tlast - ts) - vint)/(vv1 - vv0)
let nedge = floor(fr[22]*1e6*(tend - tbeg)) - 1
let te = vector(nedge)*0
let k = 0
while k < nedge
  let kk = k + 1
  meas tran tk when v(ck)=$&vh rise=$&kk td=$&tbeg
  let te[k] = tk
  let k = k + 1
end
let n0 = 0
let f0 = 0
let n1 = 0
let f1 = 0
let k = 0
while k < nedge - 1
  if te[k+1] <= ts
    let f0 = f0 + 1/(te[k+1] - te[k])
    let n0 = n0 + 1
  end
  if te[k] >= ts + 20e-9
    let f1 = f1 + 1/(te[k+1] - te[k])
    let n1 = n1 + 1
  end
  let k = k + 1
end
let f0 = f0/n0
let f1 = f1/n1
let tauf = 0
let k = 0
while k < nedge - 1
  if te[k+1] > ts
    let ta = max(te[k], ts)
    let fk = 1/(te[k+1] - te[k])
    let tauf = tauf + (1 - (fk - f0)/(f1 - f0))*(te[k+1] - ta)
  end
  let k = k + 1
end
let pole = 1/(2*3.14159265358979*(tauf - tauv))/1e6
let dfstep = (f1 - f0)/1e6
echo "step_df_mhz = $&dfstep"
echo "pole_mhz = $&pole"
setplot const
destroy all
alter @vstp[pulse] = [ 0 0 1 50p 50p 1 2 ]

* CREEP AFTER A BAND CHANGE
* code 0 to 7 at 0.80 V, the bits stepped at tc through their 2 kOhm with 100 ps edges. Code 7
* leaves all 14 lower plates to their pull-ups at once and runs the ring at its fastest, which
* gave the largest creep (code 4 crept half as much without pull-ups). The early window starts
* 0.2 us after the change, the settling that a plate is allowed, and the late one 0.5 us later.
* Each window's period is a least-squares fit to an even number of rising edges, since div2
* alternates the period by about 2 ps and a two-edge reading wandered by 20 ppm.
alter vctl dc = 0.8
let tc = 20e-9
alter @vb0[pulse] = [ 0 $vddv $&tc 100p 100p 1 2 ]
alter @vb1[pulse] = [ 0 $vddv $&tc 100p 100p 1 2 ]
alter @vb2[pulse] = [ 0 $vddv $&tc 100p 100p 1 2 ]
let wt = vector(2)
let wt[0] = tc + 0.2e-6
let wt[1] = tc + 0.7e-6
let nper = 2*floor(fr[37]*1e6*30e-9)
let tend = wt[1] + 70e-9
let tmax = 1/(fr[37]*1e6*50)
let vh = vddv/2
tran 20p $&tend 0 $&tmax
let pls = vector(2)*0
let nedge = nper + 1
let te = vector(nedge)*0
let win = 0
while win < 2
  let tw = wt[win]
  let k = 0
  while k < nedge
    let kk = k + 1
    meas tran tk when v(ck)=$&vh rise=$&kk td=$&tw
    let te[k] = tk
    let k = k + 1
  end
  let sxy = 0
  let sxx = 0
  let k = 0
  while k < nedge
    let sxy = sxy + (k - nper/2)*(te[k] - te[0])
    let sxx = sxx + (k - nper/2)*(k - nper/2)
    let k = k + 1
  end
  let pls[win] = sxy/sxx
  let win = win + 1
end
let creep = (pls[0]/pls[1] - 1)*1e6
let early = (wt[0] - tc)*1e6
let late = (wt[1] - tc)*1e6
echo "creep_ppm = $&creep"
echo "creep_early_us = $&early"
echo "creep_late_us = $&late"
rusage all
.endc
.end
