* sel: glitch-free swallow selector of the urbel output stage.
* out follows ck; for each swallow request it follows ck2 = ck/2 for one ck2 period, so one
* rising edge of ck is swallowed. The source is switched only while ck and ck2 are both low.
*
* Retiming. sel_rep copies the fast path of div2 (clocked nfet stack, then an inverter) so the
* retimed clock ckd rises together with ck2's rising edge, the only ck2 edge that follows a
* switch-over (ck2's falling edge ends a full-period pulse and may come later).
*
* State. Every flop is a static transmission-gate master-slave flop clocked on the falling edge
* of ckd (c = ckd inverted three times), so the selects change after ckd has fallen and settle
* long before the next rising edge. A "slot" is a falling ckd edge at which ck2 is low: ck2 then
* stays low until the next rising edge, when it rises with ckd. Only in a slot do the select
* flops s (follow ck2) and e (output enabled) change.
*   req  -> r1 -> r2 -> r3        two-flop synchroniser; r2 xor r3 marks each req toggle (inc)
*   oen  -> o1 -> o2              two-flop synchroniser
*   rc1 rc0: request count (mod 4), + inc every cycle
*   ac1 ac0: acknowledge count (mod 4), + take in a slot; loads rc while o2 = 0 (pending
*            requests dropped while disabled)
*   pend = (rc != ac); take = slot and o2 and pend
*   s <- o2 and pend, e <- o2 (slots only); out = (ckd and e and not s) or (ck2 and s)
*   slot is known a cycle ahead: ck2 was high at the previous falling edge of ckd
* One slot with s = 1 swallows one edge; up to three requests wait in the count, so toggles
* that come faster than one swallow takes are all served.
*
* Ports: vdd vss ck ck2 req oen out

* ---------------------------------------------------------------- private cells
* minimum inverter (logic)
.subckt sel_inv vdd vss a y
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ 2x nfet: balanced edges
XN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
.ends sel_inv

* two-input NAND (logic)
.subckt sel_nand2 vdd vss a b y
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as sel_inv's pfet
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as sel_inv's pfet
XNA y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair: 2x min
XNB n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair: 2x min
.ends sel_nand2

* three-input NAND (logic)
.subckt sel_nand3 vdd vss a b c y
XPA y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as sel_inv's pfet
XPB y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as sel_inv's pfet
XPC y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as sel_inv's pfet
XNA y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series triple: 2x min (not timing critical)
XNB n1 b n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series triple
XNC n2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series triple
.ends sel_nand3

* two-input NOR (logic)
.subckt sel_nor2 vdd vss a b y
XPA n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair: 2x sel_inv's pfet
XPB y b n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94   $ series pair
XNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
XNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ minimum
.ends sel_nor2

* y = not (a1 and a2 or b1 and b2)
.subckt sel_aoi22 vdd vss a1 a2 b1 b2 y
XPA1 n1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ series with the b pair: 1.5x
XPA2 n1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ as XPA1
XPB1 y b1 n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1   $ as XPA1
XPB2 y b2 n1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1   $ as XPA1
XNA1 y a1 n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ series pair: 1.5x min
XNA2 n2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ series pair
XNB1 y b1 n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ series pair
XNB2 n3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ series pair
.ends sel_aoi22

* y = a xor b, yn = a xnor b, from both polarities of a and b
.subckt sel_xor vdd vss a ab b bb y yn
XA vdd vss a bb ab b yn sel_aoi22
XI vdd vss yn y sel_inv
.ends sel_xor

* y = s ? a : b (s and sb both given)
.subckt sel_mux vdd vss s sb a b y
XA vdd vss s a sb b yb sel_aoi22
XI vdd vss yb y sel_inv
.ends sel_mux

* static transmission-gate master-slave flop, rising edge of c (cb = not c)
.subckt sel_dff vdd vss d c cb q qb
* master: transparent while c is low
XT1N d cb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ input gate, minimum
XT1P d c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ input gate, minimum
XI1P mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ forward inverter, 2x nfet
XI1N mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ forward inverter
XI2P mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper inverter, minimum
XI2N mf mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper inverter, minimum
XT2N mf c m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper gate, closed while c is high
XT2P mf cb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper gate
* slave: transparent while c is high
XT3N mb c s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ slave gate, minimum
XT3P mb cb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ slave gate, minimum
XI3P q s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ output inverter, drives two or three gates
XI3N q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ output inverter
XI4P qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ keeper inverter, also the qb output
XI4N qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper inverter
XT4N qb cb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ keeper gate, closed while c is low
XT4P qb c s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ keeper gate
.ends sel_dff

* ck retiming: a copy of div2's stage 3 with its y input held high, and of its output inverter
.subckt sel_rep vdd vss ck ckd
XMP r ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ raises r when ck falls: sets ckd's falling edge (duty)
XMN1 r ck n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ = div2 XM8
XMN2 n3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ = div2 XM9 with its gate high
XDP vdd r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ dummy load = div2 XM1 gate on qb
XDN vss r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ dummy load = div2 XM3 gate on qb
XOP ckd r vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ = div2 XM10
XON ckd r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ = div2 XM11
.ends sel_rep

* ---------------------------------------------------------------- top
.subckt sel vdd vss ck ck2 req oen out
* retimed clock; ckd carries the same load as ck2 (one mux NAND input, one minimum inverter)
XREP vdd vss ck ckd sel_rep
XK1 vdd vss ckd k1 sel_inv                       $ = the slot inverter on ck2: matched loads
XK2P k2 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1   $ taper x1.5 toward the flop clock
XK2N k2 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ taper
XCP c k2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62   $ c drives 44 gates of 11 flops (about 45 fF)
XCN c k2 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1     $ c driver
XBP cb c vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62   $ cb drives the other 44 gates
XBN cb c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1     $ cb driver
* slot: ck2 low at the falling edge of ckd. ck2 toggles every cycle, so the next edge is a slot
* when ck2 was high at this one: a flop samples not ck2 and slot is its qb, ready a whole cycle
* ahead (taking ck2 straight into the take logic missed setup at ss, 749 MHz, ck high 46 %).
XSL vdd vss ck2 ck2b sel_inv                     $ = XK1 on ckd: matched loads on ck2 and ckd
XFP vdd vss ck2b c cb slotb slot sel_dff
* synchronisers
XFR1 vdd vss req c cb r1 r1b sel_dff
XFR2 vdd vss r1 c cb r2 r2b sel_dff
XFR3 vdd vss r2 c cb r3 r3b sel_dff
XFO1 vdd vss oen c cb o1 o1b sel_dff
XFO2 vdd vss o1 c cb o2 o2b sel_dff
* request count
XINC vdd vss r2 r2b r3 r3b inc incb sel_xor
XRX0 vdd vss rc0 rc0b inc incb rc0d rc0dn sel_xor
XT1A vdd vss inc rc0 t1b sel_nand2
XT1I vdd vss t1b t1 sel_inv
XRX1 vdd vss rc1 rc1b t1 t1b rc1d rc1dn sel_xor
XFRC0 vdd vss rc0d c cb rc0 rc0b sel_dff
XFRC1 vdd vss rc1d c cb rc1 rc1b sel_dff
* pending and take
XCM0 vdd vss rc0 rc0b ac0 ac0b d0 d0n sel_xor
XCM1 vdd vss rc1 rc1b ac1 ac1b d1 d1n sel_xor
XPND vdd vss d0n d1n pend sel_nand2
XTK vdd vss slot o2 pend takeb sel_nand3
XTKI vdd vss takeb take sel_inv
* acknowledge count
XAX0 vdd vss ac0 ac0b take takeb a0n a0nn sel_xor
XT2A vdd vss take ac0 t2b sel_nand2
XT2I vdd vss t2b t2 sel_inv
XAX1 vdd vss ac1 ac1b t2 t2b a1n a1nn sel_xor
XAM0 vdd vss o2 o2b a0n rc0 ac0d sel_mux
XAM1 vdd vss o2 o2b a1n rc1 ac1d sel_mux
XFAC0 vdd vss ac0d c cb ac0 ac0b sel_dff
XFAC1 vdd vss ac1d c cb ac1 ac1b sel_dff
* select flops, changed only in slots
XSNA vdd vss o2 pend snb sel_nand2
XSNI vdd vss snb sn sel_inv
XSM vdd vss slot slotb sn s sd sel_mux
XEM vdd vss slot slotb o2 e ed sel_mux
XFS vdd vss sd c cb s sb sel_dff
XFE vdd vss ed c cb e eb sel_dff
XSA vdd vss eb s sela sel_nor2
* output mux: m = ckd and sela or ck2 and s (matched NANDs on ckd and ck2)
XN1 vdd vss ckd sela n1 sel_nand2
XN2 vdd vss ck2 s n2 sel_nand2
XNM vdd vss n1 n2 m sel_nand2
XB1 vdd vss m mb sel_inv
XB2P out mb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the spine input (about 3 fF) and its wire
XB2N out mb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x min
.ends sel
