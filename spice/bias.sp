.subckt bias vdd vss en ib_cp ib_ring

* ---- enable inverter
XMIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ logic inverter, static signal
XMIEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---- beta multiplier, about 2 uA a branch at typical
XMN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ unit nfet diode, W/L = 2 near weak inversion at 2 uA
XMN2 vx vbn nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4        $ K = 4 times MN1: dVgs = I*rbm
XRBM1 nsrc nrb vss sky130_fd_pr__res_high_po w=1 l=34.6                                       $ rbm = two units of R1's resistor (23 kOhm): about 2 uA
XRBM2 nrb vss vss sky130_fd_pr__res_high_po w=1 l=34.6
XMP1 vx vx vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58            $ pfet diode at 2 uA
XMP2 vbn vx vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58           $ 1:1 mirror into MN1
* off: pfet gates to vdd, nfet gate to vss
XMOFP vx en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ en = 0 pulls vx to vdd
XMOFN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ en = 0 pulls vbn to vss
* start-up: su is pulled high by a weak long pfet while the core carries no current; msu3 then
* pulls vx down. Once running, MS2 (a copy of MN1, about 2 uA) holds su low against the much weaker MS1.
XMS1 su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68         $ weak pull-up, off when disabled; w 0.55 because the ss model of w 0.42 at l 20 has a negative Pclm
XMS2 su vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ copy of MN1, wins over MS1 once running
XMS3 vx su vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58          $ kick: pulls vx down at start
XMS4 su enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ en = 0 holds su low
XCSU su vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                               $ about 35 fF: su rises slowly, no false kick from edges

* ---- vref = 0.5135*vdd from two res_high_po, opened by a pfet at en = 0 (about 4.5 uA)
XMREF rtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ divider switch, about 1 kOhm against 400 kOhm
XRV1 rtop vref vss sky130_fd_pr__res_high_po w=0.35 l=194                                     $ vref = 0.5135*vdd (0.924 V): with rset 93 kOhm, 9.95 uA at typical
XRV2 vref vss vss sky130_fd_pr__res_high_po w=0.35 l=206                                      $ 400 kOhm in all; the ratio alone counts
XCREF vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                           $ about 0.2 pF: filters divider noise (pole near 8 kHz)

* ---- error amplifier: nfet pair (input near 0.92 V), pfet mirror load, tail about 2 uA
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ tail: copy of MN1
XMA1 da vfb tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ non-inverting input (feedback node); W*L for offset
XMA2 vgo vref tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ inverting input (vref)
XMA3 da da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=7.58 ps=7.58              $ mirror load
XMA4 vgo da vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=7.58 ps=7.58
XCC vgo vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20                                              $ about 0.8 pF dominant pole at the mirror gates (to vdd: supply steps move gate and source together)
XMGOFF vgo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ en = 0: output mirror gates to vdd

* ---- V/R master and outputs: 10 uA, about 1 uA per square so Vsd(sat) stays near 0.2 V
XMPM vfb vgo vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ master; drain at vref, Vsd about 0.9 V like the outputs' 0.9-1.3 V
XRS1 vfb rs1 vss sky130_fd_pr__res_high_po w=1 l=34.6                                         $ rset = 8 units of R1's unit resistor (93 kOhm)
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1 l=34.6
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1 l=34.6
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po w=1 l=34.6
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po w=1 l=34.6
XRS6 rs5 rs6 vss sky130_fd_pr__res_high_po w=1 l=34.6
XRS7 rs6 rs7 vss sky130_fd_pr__res_high_po w=1 l=34.6
XRS8 rs7 vss vss sky130_fd_pr__res_high_po w=1 l=34.6
XMO1 ib_cp vgo vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 1:1 copy of the master
XMO2 ib_ring vgo vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ 1:1 copy of the master
.ends bias
