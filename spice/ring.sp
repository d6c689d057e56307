.subckt ring vdd vss vctrl b0 b1 b2 ib ck

* ---------------------------------------------------------------- bias from ib
XMIB ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate line filter, about 250 kOhm and 9 pF: the bias block's and XMIB's noise stays out of the
* fixed share, the shifter bias and the cascode bias. XCIB and the fixed share's gate together
* set the time constant that the sequencer's bias settle covers.
* drawn as five straight segments in series, the MIM (66 x 66) as nine pieces of equal area at
* the filter MIMs' row height
XRIB1 ib ib1 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRIB2 ib1 ib2 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRIB3 ib2 ib3 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRIB4 ib3 ib4 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRIB5 ib4 ibf vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XCIB1 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33
XCIB2 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33
XCIB3 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33
XCIB4 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33
XCIB5 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33
XCIB6 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33
XCIB7 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33
XCIB8 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33
XCIB9 ibf vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=23.33

* ---------------------------------------------------------------- V-to-I
* fixed share, 14.5 ib into the summing diode (V/R, so the tuning ratio is a resistor
* ratio); l 8 for low flicker
XMFX gp ibf vss vss sky130_fd_pr__nfet_01v8 w=58 l=8 ad=12.615 as=12.615 pd=88.16 ps=88.16
* shifter bias, 2 ib into an lvt diode; its gate line filtered again (250 kOhm, 3.5 pF)
XMNB pb ibf vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPB pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* drawn as five segments and three MIM pieces, as XRIB and XCIB
XRPB1 pb pb1 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRPB2 pb1 pb2 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRPB3 pb2 pb3 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRPB4 pb3 pb4 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRPB5 pb4 pbf vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XCPB1 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.86 l=23.33
XCPB2 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.86 l=23.33
XCPB3 pbf vdd sky130_fd_pr__cap_mim_m3_1 w=22.86 l=23.33
XMPS p1 pbf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* control share: p1 = vctrl + Vsg (lvt, body to source), Iv = (vctrl + Vsg - Vgs) / Rv. At
* slow and -40 C the shifter's Vsg takes p1 within 20 mV of vdd near 1.15 V, XMPS leaves
* saturation there and the control share stops rising.
XMSH vss vctrl p1 p1 sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=8.7 as=8.7 pd=61.16 ps=61.16
* Itot = Iv + Ifix near 0.9 of a stage's current: the V-to-I's and the summing diode's noise is
* thermal above 1 MHz, so it falls with their current, not with length.
XMF1 gp p1 s1 vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=17.4 as=17.4 pd=121.16 ps=121.16
XRV s1 vss vss sky130_fd_pr__res_high_po w=5.73 l=34.7

* ---------------------------------------------------------------- starving mirrors
* summing diode, Vov <= 0.15 V at slow so the follower below it stays saturated
XMPD gp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=348 l=0.5 ad=56.067 as=56.067 pd=387.83 ps=387.83
* 1.65x copy into the nfet reference; the cascode holds its drain near gp, so the copy is exact
XMPM mc gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=574 l=0.5 ad=87.392 as=87.392 pd=603.86 ps=603.86
* cascode at XMPM's current density
XMPC gn cb mc vdd sky130_fd_pr__pfet_01v8_lvt w=286.5 l=0.35 ad=45.697 as=45.697 pd=316.31 ps=316.31
* cascode bias: two lvt diodes on 1 ib, filtered toward the cascode gate
XMNC cbd ibf vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCB1 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCB2 cbd cbd c1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* drawn as five segments and three MIM pieces, as XRIB and XCIB
XRCB1 cbd cb1 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRCB2 cb1 cb2 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRCB3 cb2 cb3 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRCB4 cb3 cb4 vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XRCB5 cb4 cb vss sky130_fd_pr__res_high_po w=0.35 l=53.6
XCCB1 cb vdd sky130_fd_pr__cap_mim_m3_1 w=22.86 l=23.33
XCCB2 cb vdd sky130_fd_pr__cap_mim_m3_1 w=22.86 l=23.33
XCCB3 cb vdd sky130_fd_pr__cap_mim_m3_1 w=22.86 l=23.33
* nfet reference at 1.5 stage currents, since the starving reference's noise falls with its
* current and hardly with its length; l 1.5 and Vdsat <= 0.25 V at slow for the starvers' headroom
XMND gn gn vss vss sky130_fd_pr__nfet_01v8 w=178.5 l=1.5 ad=30.196 as=30.196 pd=209.41 ps=209.41

* ---------------------------------------------------------------- local decoupling
* three pieces of equal area, one row height with the filter MIMs
XCDD1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=12.86 l=23.33
XCDD2 vdd vss sky130_fd_pr__cap_mim_m3_1 w=12.86 l=23.33
XCDD3 vdd vss sky130_fd_pr__cap_mim_m3_1 w=12.86 l=23.33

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

* units: one MIM pair (one cap a side of a stage) and two nfet switches to vss each.
* A unit may sit on any stage (the period follows the sum of the stage loads), so they are
* spread to keep the stages' loads within about 1.2x of each other. Unit k is a (1.16)^k step
* in area, fitted on the loaded nodes; switch width grows with the unit (Ron Cu near 25 ps).
* The pull-ups (l 40, 295 kOhm at tt) hold an off unit's plates at vdd: a floating plate pumps
* itself up through its switch's drain junction, and the ring crept 700 ppm at tt between 0.2
* and 0.7 us after a change to code 7 (10 ppm with them). l 80 left 250 ppm, and l 20 doubles
* the 85 uA that the on units' switches sink at code 0. An off plate swings to about
* vdd + 0.8 V once the ring runs, and further while it starts, until the pull-up restores
* the plate's mean. That voltage stands across its switch's drain and grounded gate.
* stage 1: units 1 and 7
XU1A ra1 u1a sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
XU1B rb1 u1b sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
XS1A u1a on1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1B u1b on1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU1A u1a vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRU1B u1b vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XU7A ra1 u7a sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XU7B rb1 u7b sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XS7A u7a on7 vss vss sky130_fd_pr__nfet_01v8 w=7.32 l=0.15 ad=2.123 as=2.123 pd=15.22 ps=15.22
XS7B u7b on7 vss vss sky130_fd_pr__nfet_01v8 w=7.32 l=0.15 ad=2.123 as=2.123 pd=15.22 ps=15.22
XRU7A u7a vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRU7B u7b vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
* stage 2: units 2 and 6
XU2A ra2 u2a sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XU2B rb2 u2b sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XS2A u2a on2 vss vss sky130_fd_pr__nfet_01v8 w=3.48 l=0.15 ad=1.009 as=1.009 pd=7.54 ps=7.54
XS2B u2b on2 vss vss sky130_fd_pr__nfet_01v8 w=3.48 l=0.15 ad=1.009 as=1.009 pd=7.54 ps=7.54
XRU2A u2a vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRU2B u2b vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XU6A ra2 u6a sky130_fd_pr__cap_mim_m3_1 w=6.59 l=6.59
XU6B rb2 u6b sky130_fd_pr__cap_mim_m3_1 w=6.59 l=6.59
XS6A u6a on6 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XS6B u6b on6 vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XRU6A u6a vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRU6B u6b vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
* stage 3: units 3 and 5
XU3A ra3 u3a sky130_fd_pr__cap_mim_m3_1 w=5.28 l=5.28
XU3B rb3 u3b sky130_fd_pr__cap_mim_m3_1 w=5.28 l=5.28
XS3A u3a on3 vss vss sky130_fd_pr__nfet_01v8 w=4.02 l=0.15 ad=1.166 as=1.166 pd=8.62 ps=8.62
XS3B u3b on3 vss vss sky130_fd_pr__nfet_01v8 w=4.02 l=0.15 ad=1.166 as=1.166 pd=8.62 ps=8.62
XRU3A u3a vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRU3B u3b vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XU5A ra3 u5a sky130_fd_pr__cap_mim_m3_1 w=6.14 l=6.14
XU5B rb3 u5b sky130_fd_pr__cap_mim_m3_1 w=6.14 l=6.14
XS5A u5a on5 vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.583 as=1.583 pd=11.5 ps=11.5
XS5B u5b on5 vss vss sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.583 as=1.583 pd=11.5 ps=11.5
XRU5A u5a vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRU5B u5b vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
* stage 4: unit 4
XU4A ra4 u4a sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68
XU4B rb4 u4b sky130_fd_pr__cap_mim_m3_1 w=5.68 l=5.68
XS4A u4a on4 vss vss sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XS4B u4b on4 vss vss sky130_fd_pr__nfet_01v8 w=4.68 l=0.15 ad=1.357 as=1.357 pd=9.94 ps=9.94
XRU4A u4a vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40
XRU4B u4b vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=40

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
* nfet starver 1:1 with the reference, l 1.5 like it; the pfet starver only bounds the rising
* edge (about 1.2 times the nfet's current), lvt at its least length for a small gp load
XSP tp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=286 l=0.35 ad=44.235 as=44.235 pd=306.23 ps=306.23
XSN tn gn vss vss sky130_fd_pr__nfet_01v8 w=119 l=1.5 ad=20.131 as=20.131 pd=139.99 ps=139.99
* main inverters at minimum L, 4x the first ring's widths so wire load moves them less
XPA oa xa tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNA oa xa tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB ob xb tp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNB ob xb tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled pair at half strength: the single-ended loop has eight inverters and holds
* still with a = b in every stage; at 1/3 strength and below the ring stayed there from a
* common-mode start. The nfet at minimum length carries a quarter of the gate load.
XPXA oa ob tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNXA oa ob tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPXB ob oa tp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNXB ob oa tn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ring_stage
