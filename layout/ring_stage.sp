* the drawn stage of the reworked ring (spice/ring.sp of commit 30b5b6c) with its bank share, units 1 and 7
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
* estimated wire load from the drawn stage's extraction
Cwoa oa vss 15.2f
Cwob ob vss 14.7f
Cwxa xa vss 4.9f
Cwxb xb vss 4.7f
Cwtp tp vss 40.4f
Cwtn tn vss 18.9f
Cwgp gp vss 20.7f
Cwgn gn vss 25.6f
.ends ring_stage

.subckt bank_share vss ra rb on1 on7
XU1A ra u1a sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
XU1B rb u1b sky130_fd_pr__cap_mim_m3_1 w=4.56 l=4.56
XS1A u1a on1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1B u1b on1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cwu1a u1a vss 6.5f
Cwu1b u1b vss 6.5f
XU7A ra u7a sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XU7B rb u7b sky130_fd_pr__cap_mim_m3_1 w=7.1 l=7.1
XS7A u7a on7 vss vss sky130_fd_pr__nfet_01v8 w=7.32 l=0.15 ad=2.123 as=2.123 pd=15.22 ps=15.22
XS7B u7b on7 vss vss sky130_fd_pr__nfet_01v8 w=7.32 l=0.15 ad=2.123 as=2.123 pd=15.22 ps=15.22
Cwu7a u7a vss 11.4f
Cwu7b u7b vss 11.4f
.ends bank_share
