.subckt cp_tg a b c cb vdd vss
* transmission gate, on when c = 1
XMN a c b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ conducts at low vctrl; about 1 kOhm
XMP a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ lvt: conducts from 0.4 V up; equal width for charge cancellation
.ends cp_tg

.subckt cp_inv a y vdd vss
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58            $ static control lines: small
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends cp_inv

.subckt cp_nand2 a b y vdd vss
* drives two transmission gates (about 10 fF); pfets 2 um, the two-high nfet stack 2 um
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 y a n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 n1 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cp_nand2

.subckt cp_nor2 a b y vdd vss
* same drive as cp_nand2 (two-high pfet stack 4 um) so up and upb (dn and dnb) switch together
XMP1 n1 b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 y a n1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cp_nor2

.subckt cp_ota1 inp inn out vbp vdd vss
* a2: one stage, pfet_lvt pair (it still balances the replica at 1.2 V at the slow corner), nfet
* mirror load; out rises with inp. Tail 2 uA.
XMT s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2         $ 2 uA; wide for a low Vsd(sat) at high input
XM1 d1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ weak inversion, Vsg about 0.4 V
XM2 out inn s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ pair matched to M1
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ mirror load, 1 uA, long for gain
XM4 out d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ out reaches only about vctrl + 0.45 V; vgp needs 0.5-0.86 V (0.86 at fast-hot, so below vctrl 0.5 V there the replica loses control)
.ends cp_ota1

.subckt cp_buf inp inn out vbp vdd vss
* a1: two stages. pfet_lvt pair (tail 4 uA), nfet mirror; nfet common source with a 40 uA pfet
* load (sinks at will, sources 40 uA); Miller capacitor with a series nulling resistor.
XMT s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4         $ 4 uA tail
XM1 d1 inn s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ inn on the mirror side: inverting overall
XM2 o1 inp s vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58           $ pair matched to M1
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ 2 uA each
XM4 o1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58               $ mirror output: o1 sits at one Vgs, as M6 needs
XM6 out o1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20         $ 20 x M4: 40 uA at the same Vgs, no systematic offset
XM7 out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=40       $ 40 uA pull-up
XRZ o1 cz vss sky130_fd_pr__res_high_po w=0.35 l=3                                            $ nulling resistor about 4 kOhm
XCC cz out sky130_fd_pr__cap_mim_m3_1 w=8 l=8                                                 $ Miller cap about 0.13 pF
.ends cp_buf

.subckt cp vdd vss up upb dn dnb trim0 trim1 trim2 trim3 hold hsel0 hsel1 ib vctrl

* ---- control inverters and pumping gates
XIH hold holdb vdd vss cp_inv
XIS0 hsel0 h0b vdd vss cp_inv
XIS1 hsel1 h1b vdd vss cp_inv
XGU1 upb hold upe vdd vss cp_nor2                                   $ upe = up and not hold
XGU2 up holdb upeb vdd vss cp_nand2                                 $ upeb = not upe
XGD1 dnb hold dne vdd vss cp_nor2
XGD2 dn holdb dneb vdd vss cp_nand2

* ---- reference: ib into a 10-unit nfet diode
XMIB ib ib sib vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10        $ 10 units of 1 uA
XSIB sib vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ always-on source switch, as in every group
XCIB ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                              $ 0.2 pF: quiet mirror gate
* pfet bias vbp: 2 units into a pfet diode
XMB1 vbp ib sb1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2         $ 2 uA
XSB1 sb1 vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ always-on source switch, 1 um a unit
XMB2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2       $ pfet unit: 1 uA per w=8 l=2
* clamp amplifier tail: 8 units
XMB3 ctail ib sb3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8       $ 8 uA: the clamp engages within about 100 ns
XSB3 sb3 vdd vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ always-on source switch

* ---- main sink mn (drain nd): 10 + 2*trim0 + 4*trim1 + 8*trim2 + 16*trim3 units
XMN0 nd ib sn0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10         $ base 10 uA
XSN0 sn0 vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58        $ source switches: 1 um a unit, a few mV of drop
XMN1 nd ib sn1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2          $ trim0: 2 uA
XSN1 sn1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 nd ib sn2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4          $ trim1: 4 uA
XSN2 sn2 trim1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 nd ib sn3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8          $ trim2: 8 uA
XSN3 sn3 trim2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4 nd ib sn4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16         $ trim3: 16 uA
XSN4 sn4 trim3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* replica sink (drain nr): half the units
XMR0 nr ib sr0 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5          $ replica: same unit, half the count, same switches
XSR0 sr0 vdd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR1 nr ib sr1 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XSR1 sr1 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2 nr ib sr2 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XSR2 sr2 trim1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 nr ib sr3 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XSR3 sr3 trim2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR4 nr ib sr4 vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XSR4 sr4 trim3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- pfet sources, gate vgp set by a2
XMP pd vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=8        $ up to 40 uA; Vsd(sat) about 0.2 V leaves 1.2 V compliance at 1.71 V
XMPR pr vgp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4       $ half-size replica
XCGP vgp vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                             $ 0.8 pF to vdd: a2's dominant pole; supply steps move gate with source

* ---- steering gates
XTUP pd vctrl upe upeb vdd vss cp_tg                                $ up: source into vctrl
XTUD pd vbuf upeb upe vdd vss cp_tg                                 $ up low: into vbuf (dummy branch)
XTDN nd vctrl dne dneb vdd vss cp_tg                                $ dn: sink from vctrl
XTDD nd vbuf dneb dne vdd vss cp_tg                                 $ dn low: from vbuf
* replica path through always-on gates of the same kind (same drop as the main path)
XTRP pr rep vdd vss vdd vss cp_tg                                  $ always on
XTRN nr rep vdd vss vdd vss cp_tg
XRREP rep vbuf vss sky130_fd_pr__res_high_po w=0.35 l=100                                     $ about 100 kOhm

* ---- amplifiers
XA1 vin vbuf vbuf vbp vdd vss cp_buf                                $ unity gain: vbuf follows vin
XCBUF vbuf vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                           $ 0.8 pF reservoir for the off-branch current
XA2 rep vbuf vgp vbp vdd vss cp_ota1                                $ vgp rises with rep: negative feedback through mpr

* ---- a1 input: vctrl in normal operation, the hold tap in hold
XTIN1 vctrl vin holdb hold vdd vss cp_tg                            $ a1 input: gates only, no current
XTIN2 htap vin hold holdb vdd vss cp_tg
XTHOLD vbuf vctrl hold holdb vdd vss cp_tg
XTHOLD2 vbuf vctrl hold holdb vdd vss cp_tg
XTHOLD3 vbuf vctrl hold holdb vdd vss cp_tg
XTHOLD4 vbuf vctrl hold holdb vdd vss cp_tg                         $ four gates in parallel: about 250 Ohm against R1 = 23 kOhm
* tap mux: hsel0 picks VLO or VMID, hsel1 picks that or VHI
XTM1 vlo m1 h0b hsel0 vdd vss cp_tg                                 $ mux into a1's input: no current, the ladder stays unloaded
XTM2 vmid m1 hsel0 h0b vdd vss cp_tg
XTM3 m1 htap h1b hsel1 vdd vss cp_tg
XTM4 vhi htap hsel1 h1b vdd vss cp_tg

* ---- clamp: nfet pair compares vctrl with vcl; out (cg) falls when vctrl > vcl
XMC1 cd1 vcl ctail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ vcl on the mirror side
XMC2 cg vctrl ctail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ nfet pair: input near 1.25 V leaves the tail some 0.5 V
XMC3 cd1 cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ mirror load
XMC4 cg cd1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ pulls cg to vdd when vctrl is below vcl
XMSH vss cg vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58    $ shunt, lvt: off with cg at vdd; carries the 40 uA of trim 15 with cg at 0.6-0.9 V
XCCG cg vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                             $ 0.5 pF: holds the shunt gate through each up pulse (no ringing)

* ---- ladder: 72 units of res_high_po w=0.35 l=5 (about 5.7 kOhm each), vdd to vss
* taps (units from vss): vlo 18 (0.250), vmid 32 (0.444), vhi 46 (0.639), vcl 51 (0.708)
XRL1 l1 vss vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL2 l2 l1 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL3 l3 l2 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL4 l4 l3 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL5 l5 l4 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL6 l6 l5 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL7 l7 l6 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL8 l8 l7 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL9 l9 l8 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL10 l10 l9 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL11 l11 l10 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL12 l12 l11 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL13 l13 l12 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL14 l14 l13 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL15 l15 l14 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL16 l16 l15 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL17 l17 l16 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL18 vlo l17 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL19 l19 vlo vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL20 l20 l19 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL21 l21 l20 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL22 l22 l21 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL23 l23 l22 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL24 l24 l23 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL25 l25 l24 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL26 l26 l25 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL27 l27 l26 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL28 l28 l27 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL29 l29 l28 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL30 l30 l29 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL31 l31 l30 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL32 vmid l31 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL33 l33 vmid vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL34 l34 l33 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL35 l35 l34 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL36 l36 l35 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL37 l37 l36 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL38 l38 l37 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL39 l39 l38 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL40 l40 l39 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL41 l41 l40 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL42 l42 l41 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL43 l43 l42 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL44 l44 l43 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL45 l45 l44 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL46 vhi l45 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL47 l47 vhi vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL48 l48 l47 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL49 l49 l48 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL50 l50 l49 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL51 vcl l50 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL52 l52 vcl vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL53 l53 l52 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL54 l54 l53 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL55 l55 l54 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL56 l56 l55 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL57 l57 l56 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL58 l58 l57 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL59 l59 l58 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL60 l60 l59 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL61 l61 l60 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL62 l62 l61 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL63 l63 l62 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL64 l64 l63 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL65 l65 l64 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL66 l66 l65 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL67 l67 l66 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL68 l68 l67 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL69 l69 l68 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL70 l70 l69 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL71 l71 l70 vss sky130_fd_pr__res_high_po w=0.35 l=5
XRL72 vdd l71 vss sky130_fd_pr__res_high_po w=0.35 l=5
.ends cp
