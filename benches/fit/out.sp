fit out: ck to OUT through div2, sel and the spine into 1 pF
.include @HEADER@
.include @NETLIST@

* ck at @FCK@ Hz from a pulse source through the ring's two output inverters; oen high
* and req low through 1 kOhm, so OUT follows ck once the selector's synchroniser has
* passed oen. The driver reads the last edges.
* Supplies ramp up in 2 ns from zero (uic), as in the mmd deck.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vdr vdr 0 pwl(0 0 2n {vdd})

* CK
Vck cks 0 pulse(0 {vdd} 3n 50p 50p {0.5/@FCK@-50p} {1/@FCK@})
XPa cka cks vdr vdr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa cka cks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb ck cka vdr vdr sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNb ck cka 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_ck ck 0 20f
Cmmd ck 0 12f                       $ the mmd's first cell

* OUTPUT STAGE
Voen oens 0 pwl(0 0 2n {vdd})
Roen oens oen 1k
Rreq req 0 1k
Xdiv2 vdd 0 ck ck2 div2
Xsel vdd 0 ck ck2 req oen sel_out sel
Xspn vdd 0 sel_out out spine
cw_ck2 ck2 0 4f
cw_selout sel_out 0 2f
Cout out 0 1p

.save v(ck) v(out)
.option method=trap
.control
set num_threads=1
tran 5p @TSTOP@ 0 20p uic
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(ck) v(out)
echo fit_done
.endc
.end
