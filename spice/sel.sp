* CK RETIMING
* A copy of div2's stage 3 with its y input held high, and of its output inverter, so ckd
* rises together with ck2.
.subckt sel_rep vdd vss ck ckd
XMP r ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ raises r when ck falls: sets ckd's falling edge
XMN1 r ck n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ = div2 XM8
XMN2 n3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ = div2 XM9 with its gate high
XDP vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ dummy load = div2 XM1 gate on qb
XDN vss r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ dummy load = div2 XM3 gate on qb
XOP ckd r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ = div2 XM10
XON ckd r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ = div2 XM11
.ends sel_rep

* TSPC FLOP, RISING EDGE OF C: qn = not d
* Clocked once every two ck periods, so no node holds longer than 1.5 ck periods.
.subckt sel_ff vdd vss c d qn
XP1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XP2 a c x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XN1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP3 b c vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XN2 b a y vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XN3 y c vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XP4 qn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN4 qn c z vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XN5 z b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
.ends sel_ff

* WEAK LATCH ON A TSPC OUTPUT
* The flop drives q only while its clock is high, so the output selects would float for 1.5 ck
* periods. The feedback inverter is long, five to ten times weaker than the flop's output stage.
.subckt sel_keep vdd vss q
XP qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XFN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sel_keep

.subckt sel_inv vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sel_inv

.subckt sel_nand2 vdd vss a b y
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNB n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends sel_nand2

* clock input a next to the output: the select inputs b and c settle half a period earlier
.subckt sel_nand3 vdd vss a b c y
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNA y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ three in series: 3x minimum
XNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNC n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends sel_nand3

.subckt sel vdd vss ck ck2 req oen out
* SLOT CLOCK
* g rises when ckd falls while ck2 is low: both clocks then stay low until the next ck edge.
* ck2 reaches the gate three inverters late, so at the edge where ckd rises and ck2 falls
* g stays low.
XREP vdd vss ck ckd sel_rep
XK1 vdd vss ckd ckdn sel_inv                     $ matched with XK2: equal loads on ckd and ck2
XK2 vdd vss ck2 k2 sel_inv
XK3 vdd vss k2 k3 sel_inv
XK4 vdd vss k3 ck2nd sel_inv
XG1 vdd vss ckdn ck2nd gn sel_nand2
XGP g gn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ 20 clock gates of five flops, about 15 fF
XGN g gn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SYNCHRONISERS
XR1 vdd vss g req r1 sel_ff
XR2 vdd vss g r1 r2 sel_ff
XO1 vdd vss g oen o1 sel_ff
XO2 vdd vss g o1 o2 sel_ff
XKO2 vdd vss o2 sel_keep

* SWALLOW SELECT
* r2 follows req; x is 1 for the one slot after r2 has changed, and the flop makes it ready
* right after g rises.
XI1 vdd vss r1 r1n sel_inv
XI2 vdd vss r2 r2n sel_inv
XAP1 xm r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1  $ d = not (r1 r2 + r1n r2n)
XAP2 xm r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XAP3 xd r1n xm vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XAP4 xd r2n xm vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XAN1 xd r1 xa vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XAN2 xa r2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XAN3 xd r1n xb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XAN4 xb r2n vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86
XX vdd vss g xd x sel_ff
XKX vdd vss x sel_keep
XXN vdd vss x xn sel_inv

* OUTPUT MUX
XN1 vdd vss ckd o2 xn n1 sel_nand3
XN2 vdd vss ck2 o2 x n2 sel_nand3
XNM vdd vss n1 n2 m sel_nand2
XB1 vdd vss m mb sel_inv
XB2P out mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ spine input and its wire
XB2N out mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE LOADS
Cw1 g vss 4f    $ slot clock across five flops, 20 um
.ends sel
