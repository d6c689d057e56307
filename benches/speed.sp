urbel speed deck: ring of 101 sky130_fd_sc_hd__inv_2 with 5 fF loads at tt
* Never edit this deck: r, the unit of CI's cost, is its CPU time, and it must stay comparable
* between machines and commits.

* MODELS AND CELLS
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* STAGES
.subckt stage a y vdd
Xinv a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
Cload y 0 5f
.ends

.subckt ten a y vdd
X1 a m1 vdd stage
X2 m1 m2 vdd stage
X3 m2 m3 vdd stage
X4 m3 m4 vdd stage
X5 m4 m5 vdd stage
X6 m5 m6 vdd stage
X7 m6 m7 vdd stage
X8 m7 m8 vdd stage
X9 m8 m9 vdd stage
X10 m9 y vdd stage
.ends

* RING
Vdd vdd 0 1.8
X0 n0 n10 vdd ten
X1 n10 n20 vdd ten
X2 n20 n30 vdd ten
X3 n30 n40 vdd ten
X4 n40 n50 vdd ten
X5 n50 n60 vdd ten
X6 n60 n70 vdd ten
X7 n70 n80 vdd ten
X8 n80 n90 vdd ten
X9 n90 n100 vdd ten
X10 n100 n0 vdd stage

.ic v(n0)=0
.option method=trap klu

.control
set num_threads=1
tran 5p 100n 0 10p uic
rusage all
quit
.endc
.end
