urbel power: whole transistor loop locked at 700 MHz in integer mode, spine into 1 pF
* A command bench replaces the MODELS AND CELLS lines with its corner's header and netlist,
* $ROOT with the project's root, fills the PRESET lines and writes start.ic (see START).

* MODELS AND CELLS
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/spice/bias.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/lf.sp
.include $ROOT/spice/ring.sp
.include $ROOT/spice/mmd.sp
.include $ROOT/spice/div2.sp
.include $ROOT/spice/sel.sp
.include $ROOT/spice/spine.sp

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* PRESET
* Band and trim of the 700 MHz lock, with vctrl and the filter's C1 node at its lock point.
.param band=6
.param trim=4
.param vpre=0.582
.param vc1=0.582
.param tref0=8.27n

* STIMULUS
* The dividers start from zero, so fb's first cycle is partial (edges at 0.15 and 8.32 ns, then
* every 20 ns, at tt on this deck). A lone REF edge at the first (Vref0) and the regular train
* from the second cross half supply with them, so the loop starts in phase. The bench finds
* the edges in a short run and rewrites Vref0 and tref0.
.param tref=20n
Vref0 refz 0    pwl(0 0 0.095n 0 0.195n {vdd} 3.8n {vdd} 3.9n 0)
Vref1 refs refz pulse(0 {vdd} {tref0} 100p 100p {tref/2 - 100p} {tref})
Rref refs ref 200

* PACKAGE
Vsupply supply 0 {vdd}
Rpackage supply package 0.5
Lpackage package vdd 1n

* SUPPLY BRANCHES
* a 0 V source for each block senses its current; the filter has no supply pin, so its source
* sits in its ground return
Vbias   vdd vdd_bias   0
Vpfd    vdd vdd_pfd    0
Vcp     vdd vdd_cp     0
Vring   vdd vdd_ring   0
Vmmd    vdd vdd_mmd    0
Vdiv2   vdd vdd_div2   0
Vsel    vdd vdd_sel    0
Vspine  vdd vdd_spine  0
Vlf     vss_lf 0       0

* STATIC CONTROLS
Ven   ens   0 {vdd}
Ren   ens   en 1k
Voen  oens  0 {vdd}
Roen  oens  oen 1k
Vhold holds 0 0
Rhold holds hold 1k
Vhs0  hs0s  0 0
Rhs0  hs0s  hsel0 1k
Vhs1  hs1s  0 0
Rhs1  hs1s  hsel1 1k
Vb0 b0s 0 {vdd*(band%2)}
Rb0 b0s band0 1k
Vb1 b1s 0 {vdd*(floor(band/2)%2)}
Rb1 b1s band1 1k
Vb2 b2s 0 {vdd*(floor(band/4)%2)}
Rb2 b2s band2 1k
Vt0 t0s 0 {vdd*(trim%2)}
Rt0 t0s trim0 1k
Vt1 t1s 0 {vdd*(floor(trim/2)%2)}
Rt1 t1s trim1 1k
Vt2 t2s 0 {vdd*(floor(trim/4)%2)}
Rt2 t2s trim2 1k
Vt3 t3s 0 {vdd*(floor(trim/8)%2)}
Rt3 t3s trim3 1k

* RATIO WORD
* In integer mode the fb-domain logic holds ndiv at N = 14 with no request, so static levels
* drive the logic's six output buffers. The buffers sit on the logic's own supply, outside
* the package.
Vlogic vlogic 0 {vdd}
Vbuffers vlogic vdd_buffers 0
Vn4 n4s 0 0
Vn3 n3s 0 {vdd}
Vn2 n2s 0 {vdd}
Vn1 n1s 0 {vdd}
Vn0 n0s 0 0
Vrq rqs 0 0
xb4 n4s 0 0 vdd_buffers vdd_buffers ndiv4 sky130_fd_sc_hd__buf_2
xb3 n3s 0 0 vdd_buffers vdd_buffers ndiv3 sky130_fd_sc_hd__buf_2
xb2 n2s 0 0 vdd_buffers vdd_buffers ndiv2 sky130_fd_sc_hd__buf_2
xb1 n1s 0 0 vdd_buffers vdd_buffers ndiv1 sky130_fd_sc_hd__buf_2
xb0 n0s 0 0 vdd_buffers vdd_buffers ndiv0 sky130_fd_sc_hd__buf_2
xbr rqs 0 0 vdd_buffers vdd_buffers req   sky130_fd_sc_hd__buf_2
cw4 ndiv4 0 20f                               $ logic to mmd and sel, about 100 um each
cw3 ndiv3 0 20f
cw2 ndiv2 0 20f
cw1 ndiv1 0 20f
cw0 ndiv0 0 20f
cwr req   0 20f

* CORE
* urbel_core's instances and wire loads, each block on its own supply branch
xbias vdd_bias 0 en ib_cp ib_ring bias
xpfd  vdd_pfd 0 ref fb up upb dn dnb pfd
xcp   vdd_cp 0 up upb dn dnb trim0 trim1 trim2 trim3 hold hsel0 hsel1 ib_cp vctrl cp
xlf   vctrl vss_lf lf
xring vdd_ring 0 vctrl band0 band1 band2 ib_ring ck ring
xmmd  vdd_mmd 0 ck ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 fb mmd
xdiv2 vdd_div2 0 ck ck2 div2
xsel  vdd_sel 0 ck ck2 req oen sel_out sel
xspn  vdd_spine 0 sel_out out spine

cw_ck     ck      0 20f
cw_ck2    ck2     0 4f
cw_fb     fb      0 10f
cw_ref    ref     0 10f
cw_up     up      0 2f
cw_upb    upb     0 2f
cw_dn     dn      0 2f
cw_dnb    dnb     0 2f
cw_vctrl  vctrl   0 6f
cw_ibcp   ib_cp   0 20f
cw_ibring ib_ring 0 20f
cw_selout sel_out 0 2f

Cout out 0 1p                                 $ clock spine
Cfbin fb 0 5f                                 $ the logic's fb input

* START
* As in the agree bench: the analog blocks' operating point with the filter held at its
* preset and the ring's first stage apart, from a run without the dividers, output stage and
* spine (start.ic); their nodes start from zero at full supply, and both pfd flip-flops reset.
.ic v(vctrl)={vpre} v(xlf.n1)={vc1} v(xring.ra1)=0 v(xring.rb1)={vdd}
.ic v(xpfd.au)=0 v(xpfd.ad)=0 v(xpfd.xu.n2)={vdd} v(xpfd.xd.n2)={vdd}
.include start.ic
.save v(ref) v(fb) v(ck) v(out) v(vctrl) v(vdd) v(vlogic) i(lpackage) i(vbias) i(vpfd) i(vcp) i(vring) i(vmmd) i(vdiv2) i(vsel) i(vspine) i(vlf) i(vbuffers)
.option method=trap klu

.control
set num_threads=1
tran 20p 200n 0 30p uic
rusage all
set wr_singlescale
set wr_vecnames
wrdata power_wave.txt v(ref) v(fb) v(ck) v(out) v(vctrl) v(vdd) v(vlogic) i(lpackage) i(vbias) i(vpfd) i(vcp) i(vring) i(vmmd) i(vdiv2) i(vsel) i(vspine) i(vlf) i(vbuffers)
quit
.endc
.end
