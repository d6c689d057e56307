* ---------------------------------------------------------------- one half
* in: ref (or fb); rst: reset; a: internal output (1 after a rising edge of in)
* q, qb: buffered outputs
.subckt pfd_half vdd vss in rst a q qb
* n1: precharged high through in=0 and rst=0; pulled low by rst. Holds low after
* a reset while in stays high, so the flip-flop waits for the next rising edge.
XP1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ series pair: 2x min to charge n1 within a few 100 ps
XP2 n1 rst x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as XP1 (series pair)
XN1 n1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ min: only discharges n1 during reset
* n2: high while n1 is low; falls on the rising edge of in once n1 is high
XP3 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ resets n2 fast: sets the tail of the minimum pulse
XN2 n2 in x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ series pair 2x min: sharp response to the input edge
XN3 x2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as XN2 (series pair)
* a = not n2: the flip-flop output that feeds the reset AND and the output paths
XP4 a n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drives NAND + 2 paths (~6 fF)
XN4 a n2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ half the pfet: equal edges
* true path: a -> b -> q (two inverters)
XP5 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ first inverter of the true path, as XP4
XN5 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ as XN4
XP6 q b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ drives the pump's switch gates and wire (~20 fF)
XN6 q b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the pfet: equal edges
* complement path: a -> transmission gate (always on) -> c -> qb, matching the extra inverter
XP7 c vss a vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ always-on gate: its RC stands in for the true path's inverter b
XN7 c vdd a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ always on; half the pfet as in an inverter
XP8 qb c vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ same drive as the true output
XN8 qb c vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ half the pfet: equal edges
.ends pfd_half

* ---------------------------------------------------------------- top
.subckt pfd vdd vss ref fb up upb dn dnb
Xu vdd vss ref rst au up upb pfd_half
Xd vdd vss fb  rst ad dn dnb pfd_half
* reset = AND(au, ad) through a NAND and three inverters: with the flip-flops' own
* reset path it sets the least output pulse (282 ps at tt), long enough to turn the
* pump's switches fully on: no dead zone.
XPA r0 au vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ NAND of the two flip-flop outputs: light load, 1.2x minimum
XPB r0 ad vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ as XPA
XNA r0 au xa vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ series pair, 1.2x minimum
XNB xa ad vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ as XNA
* delay inverters: three minimum-length stages, each loaded by the next stage's
* gate (fan-out about 2); with the NAND they set the reset delay
XPD1 r1 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x the nfet; minimum length: with the NAND sets the reset delay
XND1 r1 r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ minimum
XPD2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ as XPD1
XND2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ as XND1
XPD3 rst r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  $ drives both halves' reset gates (~8 fF)
XND3 rst r2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ half the pfet: equal edges
.ends pfd
