.subckt ring vdd vss vctrl b0 b1 b2 ib ck

* ---------------------------------------------------------------- bias from ib
* diode sink for the ~10 uA from the bias block; long L for mirror matching
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1:1 nfet mirror into an lvt pfet diode (lvt keeps the shifter compliance up to ~1.55 V)
XMNB pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* shifter bias sources, 10 uA each
XMPS1 p1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPS2 p2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- V-to-I, control share
* level shifter: p1 = vctrl + Vsg (lvt pfet, body to source, ~0.46 V at 10 uA); wide so p1
* stays <= 1.57 V and its 10 uA source keeps saturated at 1.71 V; its gate is the only load on vctrl
XMSH1 vss vctrl p1 p1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* follower with res_high_po degeneration: Iv = v(s1)/Rv; regular nfet: its larger Vgs keeps
* s1 (<= ~0.72 V) well below gp (~1.23 V), so it stays saturated at 1.15 V
XMF1 gp p1 s1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Rv ~ 18 kOhm (w 1 um for matching to Rf): Iv 12-39 uA over the window
XRV s1 vss vss sky130_fd_pr__res_high_po w=1 l=66

* ---------------------------------------------------------------- V-to-I, fixed share
* ladder over res_high_po: tap ~0.80 V at 1.8 V, ~9 uA
XRLA vdd vl vss sky130_fd_pr__res_high_po w=0.35 l=100
XRLB vl vss vss sky130_fd_pr__res_high_po w=0.35 l=80
XMSH2 vss vl p2 p2 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gate filter of the fixed share: 250 kOhm res_high_po and 10 pF MIM, corner ~64 kHz
XRFL p2 p2f vss sky130_fd_pr__res_high_po w=0.35 l=270
XCFL p2f vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XMF2 gp p2f s2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Rf ~ 49 kOhm (2.7 Rv): Ifix ~10 uA, Itot 22-49 uA over the window
XRF s2 vss vss sky130_fd_pr__res_high_po w=1 l=84

* ---------------------------------------------------------------- starving mirrors
* summing diode (lvt pfet: leaves the followers >= 0.45 V of drain headroom at 1.15 V)
XMPD gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* copy into the nfet starving reference
XMPM gn gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMND gn gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gate decoupling against the stages' kick-back (~0.2 pF each)
XCGP vdd gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCGN gn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------- ring
* stage i drives stage i+1 straight; stage 4 drives stage 1 crossed (odd differential inversion)
X1 vdd vss gp gn rb4 ra4 ra1 rb1 ring_stage
X2 vdd vss gp gn ra1 rb1 ra2 rb2 ring_stage
X3 vdd vss gp gn ra2 rb2 ra3 rb3 ring_stage
X4 vdd vss gp gn ra3 rb3 ra4 rb4 ring_stage

* ---------------------------------------------------------------- band bank
* thermometer decode: on_k high while code <= 7 - k
* on7 = nor3(b0 b1 b2)
XD7P1 d7a b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7P2 d7b b1 d7a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7P3 on7 b2 d7b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD7N1 on7 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD7N2 on7 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD7N3 on7 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* on6 = nor2(b1 b2)
XD6P1 d6a b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD6P2 on6 b2 d6a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD6N1 on6 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD6N2 on6 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* on5 = not(b2 or (b1 and b0))
XD5P1 d5a b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5P2 on5 b1 d5a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5P3 on5 b0 d5a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD5N1 on5 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD5N2 on5 b1 d5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD5N3 d5b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* on4 = not b2
XD4P on4 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD4N on4 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* on3 = not(b2 and (b1 or b0))
XD3P1 on3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3P2 on3 b1 d3a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3P3 d3a b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N1 on3 b2 d3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3N2 d3b b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD3N3 d3b b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* on2 = nand2(b1 b2)
XD2P1 on2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P2 on2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N1 on2 b1 d2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD2N2 d2a b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* on1 = nand3(b0 b1 b2)
XD1P1 on1 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1P2 on1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1P3 on1 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N1 on1 b0 d1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1N2 d1a b1 d1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1N3 d1b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* units: one pair of MIM caps (one per side of a stage) and two nfet switches to vss.
* Sum of stage delays ~ Csum, so a unit may sit on any stage; spread over the stages so the
* stage loads stay within ~1.2x of each other. Unit area grows 1.16x a step (5.2 to 12.8 fF);
* the sizes were set by simulation (vco bench), since the starved stage is not a pure
* 1/C load. Switch width grows with the unit (Ron*Cu ~ 20 ps) and is kept small for
* a small off-state junction load.
* unit 1 (smallest) and 7 (largest) on stage 1
XU1A ra1 u1a sky130_fd_pr__cap_mim_m3_1 w=1.70 l=1.70
XU1B rb1 u1b sky130_fd_pr__cap_mim_m3_1 w=1.70 l=1.70
XS1A u1a on1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XS1B u1b on1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.58 ps=1.58
XU7A ra1 u7a sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XU7B rb1 u7b sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65
XS7A u7a on7 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.35 as=0.35 pd=3.02 ps=3.02
XS7B u7b on7 vss vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 ad=0.35 as=0.35 pd=3.02 ps=3.02
* unit 2 and 6 on stage 2
XU2A ra2 u2a sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83
XU2B rb2 u2b sky130_fd_pr__cap_mim_m3_1 w=1.83 l=1.83
XS2A u2a on2 vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.17 as=0.17 pd=1.74 ps=1.74
XS2B u2b on2 vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.17 as=0.17 pd=1.74 ps=1.74
XU6A ra2 u6a sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
XU6B rb2 u6b sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
XS6A u6a on6 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3 as=0.3 pd=2.68 ps=2.68
XS6B u6b on6 vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3 as=0.3 pd=2.68 ps=2.68
* unit 3 and 5 on stage 3
XU3A ra3 u3a sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97
XU3B rb3 u3b sky130_fd_pr__cap_mim_m3_1 w=1.97 l=1.97
XS3A u3a on3 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92
XS3B u3b on3 vss vss sky130_fd_pr__nfet_01v8 w=0.67 l=0.15 ad=0.19 as=0.19 pd=1.92 ps=1.92
XU5A ra3 u5a sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
XU5B rb3 u5b sky130_fd_pr__cap_mim_m3_1 w=2.29 l=2.29
XS5A u5a on5 vss vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.26 as=0.26 pd=2.4 ps=2.4
XS5B u5b on5 vss vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.26 as=0.26 pd=2.4 ps=2.4
* unit 4 on stage 4 (which also drives the output stage)
XU4A ra4 u4a sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
XU4B rb4 u4b sky130_fd_pr__cap_mim_m3_1 w=2.12 l=2.12
XS4A u4a on4 vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14
XS4B u4b on4 vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.23 as=0.23 pd=2.14 ps=2.14

* ---------------------------------------------------------------- differential to CMOS
* input inverters on a4 / b4 (small: they load the ring); weak cross-coupled pair holds
* ya and yb complementary so the switching instant is the a4/b4 crossing
XOIAP ya ra4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOIAN ya ra4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOIBP yb rb4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOIBN yb rb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOXAP ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOXAN ya yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOXBP yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOXBN yb ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* buffer: ya -> za -> ck (fan-out ~4 into ~30 fF of mmd, div2 and wire)
XOBAP za ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOBAN za ya vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOCKP ck za vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XOCKN ck za vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matching dummy on yb so both sides see the same load
XOBBP zb yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOBBN zb yb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring

* one pseudo-differential stage: both sides share one top (pfet) and one bottom (nfet)
* starving device; a weak cross-coupled pair keeps a and b complementary.
.subckt ring_stage vdd vss gp gn xa xb oa ob
* starvers: nfet 2x its reference (short L 0.25: a small tn node, whose charge would
* otherwise feed each edge unstarved and flatten the tuning), pfet 3x the summing diode so
* it only bounds the current.
XSP tp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58
XSN tn gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
* main inverters at minimum L: at 2x L the stage delay (~0.3 ns unstarved) left no room
* for the 1.15 GHz top band; pfet 2x for its lower mobility
XPA oa xa tp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA oa xa tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB ob xb tp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB ob xb tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pair, half strength, long L: enforces differential operation without
* stalling it (lvt pfet: a regular one switches too late from a starved tp)
XPXA oa ob tp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNXA oa ob tn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPXB ob oa tp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNXB ob oa tn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends ring_stage
