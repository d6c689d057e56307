out bench: div2, sel and spine into 1 pF with ck at @FMHZ@ MHz
.include @HEADER@
.include @NETLIST@

.param tck=@TCK@
.param tedge=@TEDGE@
.param pw=@PW@
Vdd vdd 0 {vdd}

* CK
* Vck and Rck stand for the ring's differential-to-CMOS pair at ya: its edges, and about the
* output resistance of its 1 um / 0.5 um inverters. Cya is ya's wiring as drawn (7.5 fF) with
* those inverters' drains. XDA and XDB are kit inverters sized as the ring's buffer za and its
* ck driver, so ck's edges and drive are the ring's. ck is in phase with Vck. Each case sets pw
* so that ck's high time is the case's.
Vck cks 0 pulse(0 {vdd} {2*tck} {tedge} {tedge} {pw} {tck})
Rck cks ya 1k
Cya ya 0 10f
XDAP za ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDAN za ya 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDBP ck za vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDBN ck za 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CK LOADS
Cmmd ck 0 12f                       $ the mmd's first cell, as in the output-stage fit
cw_ck ck 0 20f

* OUTPUT STAGE
Xdiv2 vdd 0 ck ck2 div2
Xsel vdd 0 ck ck2 req oen sel_out sel
Xspn vdd 0 sel_out out spine
cw_ck2 ck2 0 4f
cw_selout sel_out 0 2f
Cout out 0 1p

* REQUEST AND ENABLE
* From the logic's REF-domain flops, through about a kit buffer's output resistance and 50 um
* of wire.
Vreq reqs 0 pwl(@REQ@)
Rreq reqs req 500
cw_req req 0 10f
Voen oens 0 pwl(@OEN@)
Roen oens oen 500
cw_oen oen 0 10f

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@CASES@
echo out_done
.endc
.end
