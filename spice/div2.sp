.subckt div2 vdd vss ck ck2
* stage 1: x = not qb while ck is low; only discharges while ck is high
XM1 n1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26   $ 2x min: series pair charges x well inside half a 749 MHz period at ss
XM2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ same as XM1 (series pair)
XM3 x qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     $ minimum: single nfet discharges x easily
* stage 2: y precharged high while ck is low, evaluates not x on the rising edge
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ precharge in half a period at ss
XM5 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26       $ 2x min series pair: sets the slow (falling) ck2 edge
XM6 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26    $ same as XM5
* stage 3: qb = not y while ck is high, holds while ck is low
XM7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ rises qb (falling ck2 edge)
XM8 qb ck n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ clocked fall of qb = rising ck2 edge; copied in sel_rep
XM9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26     $ same as XM8; its gate is already high when ck rises
* output inverter: drives sel's mux NAND and its slot inverter plus about 40 um of wire
XM10 ck2 qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ 2x nfet: balanced edges; copied in sel_rep
XM11 ck2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ copied in sel_rep
.ends div2
