urbel output stage bench: div2, sel and spine into 1 pF

* CORNER AND CELLS
* header.spice (models, .temp and vdd, as the block fits write it) and the leaf cells, from the
* run folder
.include header.spice
.include cells.spice

* PARAMETERS
* fck and duty are set per run (380 and 749 MHz, 46 and 54 %); duty is ck's high share at the
* kit inverter's output (the source side is corrected to first order)
.param fck=749e6
.param duty=0.5
.param tck={1/fck}
.param tedge=60p
.param thi={(1-duty)*tck - tedge}
.csparam tck={tck}
.csparam vh={vdd/2}
.csparam tstop={172*tck}
.option method=trap

* SUPPLIES
* div2 with sel, and the spine, on their own supplies for their power
Vb vdd 0 {vdd}
Vds vds 0 {vdd}
Vsp vsp 0 {vdd}

* CK
* a kit inverter stands for the ring's output stage; it inverts, so the source's high time is
* the low time asked of ck
Vck cks 0 pulse(0 {vdd} 0.3n {tedge} {tedge} {thi} {tck})
XIP ck cks vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIN ck cks 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwck ck 0 4f

* OUTPUT STAGE
* a 0 V probe senses the current that div2 and sel draw from ck
Vcm ck ckp 0
Xd vds 0 ckp ck2 div2
Cwck2 ck2 0 4f
Xs vds 0 ckp ck2 req oen o sel
Cwo o 0 4f
Xsp vsp 0 o out spine
Cl out 0 1p

* REQUESTS AND ENABLE
* Window A (cycles 20-100): six pairs of req toggles 12.171 cycles apart, so each pair's phase
* against ck steps by 0.171 cycle, the two toggles of a pair 5.07 cycles apart. Window B
* (cycles 100-172): oen falls and rises six times at phases stepping by 0.29 cycle, with a
* toggle near each fall. Both through 500 Ohm, asynchronous to ck.
Vreq reqs 0 pwl(
+ 0 0 {24.000*tck} 0 {24.060*tck} {vdd} {29.070*tck} {vdd} {29.130*tck} 0 {36.171*tck} 0 
+ {36.231*tck} {vdd} {41.241*tck} {vdd} {41.301*tck} 0 {48.342*tck} 0 {48.402*tck} {vdd} 
+ {53.412*tck} {vdd} {53.472*tck} 0 {60.513*tck} 0 {60.573*tck} {vdd} {65.583*tck} {vdd} 
+ {65.643*tck} 0 {72.684*tck} 0 {72.744*tck} {vdd} {77.754*tck} {vdd} {77.814*tck} 0 {84.855*tck} 0 
+ {84.915*tck} {vdd} {89.925*tck} {vdd} {89.985*tck} 0 {101.700*tck} 0 {101.760*tck} {vdd} 
+ {115.990*tck} {vdd} {116.050*tck} 0 {122.280*tck} 0 {122.340*tck} {vdd} {136.570*tck} {vdd} 
+ {136.630*tck} 0 {142.860*tck} 0 {142.920*tck} {vdd} {157.150*tck} {vdd} {157.210*tck} 0 
+ )
Rreq reqs req 500
Creq req 0 5f
Voen oens 0 pwl(
+ 0 0 {10.300*tck} 0 {10.360*tck} {vdd} {104.000*tck} {vdd} {104.060*tck} 0 {108.610*tck} 0 
+ {108.670*tck} {vdd} {114.290*tck} {vdd} {114.350*tck} 0 {118.900*tck} 0 {118.960*tck} {vdd} 
+ {124.580*tck} {vdd} {124.640*tck} 0 {129.190*tck} 0 {129.250*tck} {vdd} {134.870*tck} {vdd} 
+ {134.930*tck} 0 {139.480*tck} 0 {139.540*tck} {vdd} {145.160*tck} {vdd} {145.220*tck} 0 
+ {149.770*tck} 0 {149.830*tck} {vdd} {155.450*tck} {vdd} {155.510*tck} 0 {160.060*tck} 0 
+ {160.120*tck} {vdd} 
+ )
Roen oens oen 500
Coen oen 0 5f
.tran 5p {172*tck} 0 {tck/50}
.control
set num_threads=1
run
* POWER
* cycles 14-24, no swallow
let t1 = 14*tck
let t2 = 24*tck
meas tran ids avg i(Vds) from=$&t1 to=$&t2
meas tran isp avg i(Vsp) from=$&t1 to=$&t2
let p_div2sel_mw = -ids*2*vh*1e3
let p_spine_mw = -isp*2*vh*1e3
* CK INPUT CAPACITANCE
* charge into div2 and sel across the 20th rising edge of ck
meas tran tr20 when v(ck)=$&vh rise=20
let ta = tr20 - tck/4
let tb = tr20 + tck/4
meas tran qck integ i(Vcm) from=$&ta to=$&tb
let cin_ck_ff = qck/(2*vh)*1e15
* PULSES AT OUT
* every pulse from the first rising edge after cycle 12 (out is held low until oen acts)
let tw = 12*tck
let tA1 = 100*tck
let tend = tstop - 3*tck
let minhi = 1
let minlo = 1
let nsw = 0
meas tran trk when v(out)=$&vh rise=1 td=$&tw
let tr = trk
while tr < tend
  meas tran tfk when v(out)=$&vh fall=1 td=$&tr
  meas tran trn when v(out)=$&vh rise=1 td=$&tfk
  let hi = tfk - tr
  let lo = trn - tfk
  if hi < minhi
    let minhi = hi
  end
  if lo < minlo
    let minlo = lo
  end
  let per = trn - tr
  if tr < tA1
    if per > 1.5*tck
      let nsw = nsw + 1
    end
  end
  let tr = trn
end
* req toggles seen at sel's pin in window A
let ntg = 0
let j = 1
while j <= 12
  meas tran tqj when v(req)=$&vh cross=$&j
  if tqj < tA1
    let ntg = ntg + 1
  end
  let j = j + 1
end
let tp = 1/749e6
let min_pulse_pct = 100*min(minhi, minlo)/tp
let min_high_ps = minhi*1e12
let min_low_ps = minlo*1e12
let swallows = nsw
let toggles = ntg
let swallow_miscount = abs(nsw - ntg)
echo "min_pulse_pct = $&min_pulse_pct"
echo "min_high_ps = $&min_high_ps"
echo "min_low_ps = $&min_low_ps"
echo "swallows = $&swallows"
echo "toggles = $&toggles"
echo "swallow_miscount = $&swallow_miscount"
echo "p_div2sel_mw = $&p_div2sel_mw"
echo "p_spine_mw = $&p_spine_mw"
echo "cin_ck_ff = $&cin_ck_ff"
.endc
.end
