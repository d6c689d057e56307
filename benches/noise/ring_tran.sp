ring at its integer-mode operating point, band @BAND@, vctrl @VCTRL@ V, @KICKCOUNT@ charge kicks
.include @HEADER@
.include @NETLIST@
.option method=trap klu

Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ib_cp ib_ring bias
* the pump's 10-unit reference diode stands in for the ib_cp load
XMLCP ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* vctrl held by the loop filter, fed through 1 MOhm so the kicks' kick-back stays on the filter
Vctl vcs 0 @VCTRL@
Rctl vcs vctrl 1meg
Xlf vctrl 0 lf
Vb0 b0s 0 @VB0@
Vb1 b1s 0 @VB1@
Vb2 b2s 0 @VB2@
Rb0 b0s b0 2k
Rb1 b1s b1 2k
Rb2 b2s b2 2k
Xring vdd 0 vctrl b0 b1 b2 ib_ring ck ring
* ck load: the mmd's first cell, div2 and wire
Cck ck 0 20f
.ic v(xring.ra1)=0 v(xring.rb1)={vdd}

* kicks: triangular current pulses into the nodes, one list a node
@KICKS@

.save @SAVE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
wrdata @WAVE@ @SAVE@
echo fit_done
.endc
.end
