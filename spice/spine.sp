.subckt spine vdd vss in out
XM1P a in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.41 as=0.41 pd=3.38 ps=3.38            $ input stage: about 3 fF on sel's output
XM1N a in vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86           $ input stage
XM2P b a vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.2 ps=11.2         $ x3.6
XM2N b a vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=2 ad=0.64 as=0.64 pd=5.56 ps=5.56       $ x3.6
XM3P c b vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=4 ad=5.22 as=5.22 pd=28.7 ps=28.7        $ x3.6
XM3N c b vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2         $ x3.6
XM4P out c vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=95.2 ps=95.2     $ x4.5; input about 175 fF, fan-out 5.7 into 1 pF: 20-80 % edge 105 ps at tt
XM4N out c vss vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8 ad=10.4 as=10.4 pd=47.9 ps=47.9     $ x4.5
.ends spine
