* mmd: multi-modulus divider, N = 16 p4 + 8 p3 + 4 p2 + 2 p1 + p0 = 4..31
* (codes below 4 read as 4). Four true-single-phase-clock (TSPC) 2/3 cells in
* Vaucher's chain; a cell above the chain's current length is held (range extension).
*
* Cell i, clocked by the rising edge of its input fi (ck for cell 0, fo of the cell
* below otherwise), holds Q (its output fo), S (swallow pending) and M (mod out):
*   Q+ = hold | (not Q and not S)    S+ = Q and mi and p    M+ = Q and mi
* so a cell divides by 2, and by 3 once per division cycle when its mod-in mi and
* its bit p are set. mi of cell 3 is 1, mi2 = M3 | ext2, mi1 = M2 | ext1, mi0 = M1.
* Each flip-flop stores the complement of its variable (the TSPC flip-flop with the
* gate in its first stage returns that gate's output at the clock edge).
* fb is M1: it rises once per division cycle, on the ck edge that makes cell 1's
* decision, and stays high for one period of fo0 (2 or 3 ck periods).
*
* Ratio word, two banks (the cells never see the word change inside their decisions):
*   bank A (5 flip-flops) takes p0..p4 on the rising edge of M1 (fb); the logic
*   changes p0..p4 1-3 ns after fb rises, well clear of that edge;
*   the decode (codes below 4 read as 4; chain length) sits between the banks;
*   bank B (6 flip-flops) takes the decoded word on the rising edge of M0, one ck
*   period after fb, just after cell 0, the last cell of the cycle, has decided.
* Range extension: ext1 (chain of two cells) and ext2 (chain of three) turn on when
* bank B says so and the cell they cut off has raised its own mod-out (flip-flops C1
* on M2, C2 on M3): the cycle in flight ends as it began. They turn off with bank B;
* the released cell waits in its high state, so its first clock edge is its decision.
* Latency: the word the logic presents after fb rising edge k sets the fb cycle from
* rising edge k+2 to rising edge k+3 (p = 2); bank A closes at the fb edge.
* Setup window (mmd bench, schematic, 749 MHz, tt/slow/fast): a word that changes from
* 0.05 ns after an fb rising edge (pin, half supply) to 0.35 ns before the next one is
* counted whole with p = 2. A change in the last 0.35 ns before an fb edge is taken by
* that edge or the next; inside a band about 0.12 ns wide (0.33 to 0.13 ns before the
* edge over the corners) a change of several bits can mix old and new bits, since a
* bank-A flip-flop sets up faster for rising than for falling data. The logic changes
* the word 1-3 ns after fb, inside the window even for the 5.3 ns cycle (N = 4).
* A step from 4..7 straight to 16..31 (9 or more, beyond what the modulator makes) gives
* one cycle of an intermediate length (cycle model of this logic; not run on transistors).

* ---------------------------------------------------------------- static gates
.subckt mmd_inv vdd vss a y
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ 2x the nfet: equal rise and fall
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: light loads
.ends mmd_inv
.subckt mmd_invx vdd vss a y
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ drives a bank clock of 15-18 TSPC gates and wire (about 30 fF)
XN1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pfet: equal edges
.ends mmd_invx
.subckt mmd_nand2 vdd vss a b y
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ parallel pull-ups, 1.5x minimum
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XP1
XN1 y a x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ series pair, 1.5x minimum
XN2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XN1
.ends mmd_nand2
.subckt mmd_nand3 vdd vss a b c y
XP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ parallel pull-ups, 1.5x minimum
XP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XP1
XP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XP1
XN1 y a x1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series three, 2x minimum
XN2 x1 b x2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as XN1
XN3 x2 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ as XN1
.ends mmd_nand3

* ---------------------------------------------------------------- TSPC flip-flop, stages 2 and 3
* a: first-stage output (valid while ck is low); qn takes a's value at ck's rising edge
.subckt mmd_ts vdd vss ck a qn
XP1 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ precharges b while ck is low; 1.5x minimum
XN1 b a x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ series pair: 1.5x minimum
XN2 x ck vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ evaluates while ck is high
XP2 qn b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ output high: drives 2-4 gates
XN3 qn ck y vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ output low, series pair
XN4 y b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XN3
.ends mmd_ts
.subckt mmd_tsf vdd vss ck a qn
* the same, sized for cells 0 and 1 (ck up to 1.4 GHz at the fast corner, 800 MHz slow)
XP1 b ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ precharge within half a 1.4 GHz period
XN1 b a x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair: fast evaluation
XN2 x ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1
XP2 qn b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1  $ output high into the fo inverter and stage 1 gates
XN3 qn ck y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ output low, series pair
XN4 y b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN3
.ends mmd_tsf
* plain flip-flop for the banks: qn = not d at ck's rising edge
.subckt mmd_dff vdd vss ck d qn
XP1 x d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ series pair, 1.5x minimum
XP2 a ck x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ stage 1 transparent while ck is low
XN1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: one gate load
Xs vdd vss ck a qn mmd_ts
.ends mmd_dff

* ---------------------------------------------------------------- 2/3 cell, fast, never held (cells 0, 1)
* fi: input clock; mi: mod in; p: ratio bit; fo: output (Q); mn: not M
.subckt mmd_c23f vdd vss fi mi p fo mn
* Q: stage 1 = nand(qn, sn), i.e. not (not Q and not S)
XP1 u1 qn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two in series with XP3: 2.4x minimum
XP2 u1 sn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XP1
XP3 aq fi u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked pull-up
XN1 aq qn v1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ toggle loop: the speed path
XN2 v1 sn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN1
Xq vdd vss fi aq qn mmd_tsf
* S: stage 1 = nand(Q, mi, p)
XP4 u2 fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ parallel: 1.5x minimum
XP5 u2 mi vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XP4
XP6 u2 p vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XP4
XP7 as fi u2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked pull-up
XN3 as fo v2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series: settles within one ck period
XN4 v2 mi v3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN3
XN5 v3 p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN3
Xs vdd vss fi as sn mmd_tsf
* M: stage 1 = nand(Q, mi)
XP8 u3 fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ parallel: 1.5x minimum
XP9 u3 mi vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XP8
XP10 am fi u3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked pull-up
XN6 am fo v4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ mi of cell 0 (M1) arrives late in the ck period: fast pair
XN7 v4 mi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XN6
Xm vdd vss fi am mn mmd_tsf
* fo = Q: clocks the next cell's three flip-flops and this cell's S and M stages
XP11 fo qn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94  $ about 25 fF load
XN8 fo qn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ half the pfet: equal edges
.ends mmd_c23f

* ---------------------------------------------------------------- 2/3 cell with hold (cells 2, 3)
* hold = 1: Q is set at each input edge, so a released cell decides on its first edge
.subckt mmd_c23 vdd vss fi mi p hold fo mn
* Q: stage 1 = not (hold or (qn and sn))
XP1 u0 hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ three in series: 2.4x minimum
XP2 u1 qn u0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XP1
XP3 u1 sn u0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as XP1
XP4 aq fi u1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clocked pull-up
XN1 aq hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: hold is static
XN2 aq qn v1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ series pair, 1.5x minimum
XN3 v1 sn vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XN2
Xq vdd vss fi aq qn mmd_ts
* S: stage 1 = nand(Q, mi, p)
XP5 u2 fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: cell runs at ck/4 or slower
XP6 u2 mi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as XP5
XP7 u2 p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as XP5
XP8 as fi u2 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ clocked pull-up
XN4 as fo v2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ three in series, 1.5x minimum
XN5 v2 mi v3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XN4
XN6 v3 p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XN4
Xs vdd vss fi as sn mmd_ts
* M: stage 1 = nand(Q, mi)
XP9 u3 fo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum: slow cell
XP10 u3 mi vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ as XP9
XP11 am fi u3 vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ clocked pull-up
XN7 am fo v4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ series pair, 1.5x minimum
XN8 v4 mi vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86  $ as XN7
Xm vdd vss fi am mn mmd_ts
XP12 fo qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ next cell is slow: small driver
XN9 fo qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half the pfet
.ends mmd_c23

* ---------------------------------------------------------------- top
.subckt mmd vdd vss ck p0 p1 p2 p3 p4 fb
* the chain
X0 vdd vss ck m1 p0e fo0 mn0 mmd_c23f
X1 vdd vss fo0 mi1 p1e fo1 mn1 mmd_c23f
X2 vdd vss fo1 mi2 p2b hold2 fo2 mn2 mmd_c23
X3 vdd vss fo2 vdd p3b hold3 fo3 mn3 mmd_c23
* mod-outs and mod-ins
XI1 vdd vss mn1 m1 mmd_invx
XI0 vdd vss mn0 m0 mmd_invx
XI2 vdd vss mn2 m2 mmd_inv
XI3 vdd vss mn3 m3 mmd_inv
XG1 vdd vss mn2 ext1n mi1 mmd_nand2
XG2 vdd vss mn3 ext2n mi2 mmd_nand2
* bank A: p0..p4 at fb's rising edge (M1); outputs are complements
XA0 vdd vss m1 p0 an0 mmd_dff
XA1 vdd vss m1 p1 an1 mmd_dff
XA2 vdd vss m1 p2 an2 mmd_dff
XA3 vdd vss m1 p3 an3 mmd_dff
XA4 vdd vss m1 p4 an4 mmd_dff
* decode: codes below 4 read as 4; ext bits give the chain length (complements for bank B)
XD0 vdd vss an0 pa0 mmd_inv
XD1 vdd vss an1 pa1 mmd_inv
XD2 vdd vss an2 an3 an4 big mmd_nand3
XD3 vdd vss pa0 big p0en mmd_nand2
XD4 vdd vss pa1 big p1en mmd_nand2
XD5 vdd vss an4 an3 e1n mmd_nand2
XD6 vdd vss an4 e2n mmd_inv
* bank B: decoded word at M0's rising edge, one ck period after fb; true outputs
XB0 vdd vss m0 p0en p0e mmd_dff
XB1 vdd vss m0 p1en p1e mmd_dff
XB2 vdd vss m0 an2 p2b mmd_dff
XB3 vdd vss m0 an3 p3b mmd_dff
XB4 vdd vss m0 e1n e1b mmd_dff
XB5 vdd vss m0 e2n e2b mmd_dff
* range extension: C1 on M2, C2 on M3 delay the cut-off until the cut cell has decided
XE0 vdd vss e1b e1bn mmd_inv
XC1 vdd vss m2 e1bn c1 mmd_dff
XE1 vdd vss e1b c1 ext1n mmd_nand2
XE2 vdd vss ext1n hold2 mmd_inv
XE3 vdd vss e2b e2bn mmd_inv
XC2 vdd vss m3 e2bn c2 mmd_dff
XE4 vdd vss e2b c2 ext2n mmd_nand2
XE5 vdd vss ext1n ext2n hold3 mmd_nand2
* output: fb = M1 through two inverters (drives the logic and the pfd, about 30 fF)
XO1 vdd vss m1 fbn mmd_inv
XP1 fb fbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 30 fF in about 60 ps: a clean rising edge
XN1 fb fbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ half the pfet
* estimated wire loads: ck across cell 0 (20 um), m1 to bank A and the output (50 um),
* m0 to bank B (50 um)
Cw1 ck vss 4f
Cw2 m1 vss 10f
Cw3 m0 vss 10f
.ends mmd
