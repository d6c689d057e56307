ring tuning at a few vctrl steps, bands @BANDS@
.include @HEADER@
.include @NETLIST@
.option method=trap klu

Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ib_cp ib_ring bias
* the pump's 10-unit reference diode stands in for the ib_cp load
XMLCP ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10

* vctrl staircase through 5 kOhm, the order of the loop filter's impedance
Vctl vcs 0 pwl(@VSTAIRS@)
Rctl vcs vctrl 5k
Vb0 b0s 0 0
Vb1 b1s 0 0
Vb2 b2s 0 0
Rb0 b0s b0 2k
Rb1 b1s b1 2k
Rb2 b2s b2 2k
Xring vdd 0 vctrl b0 b1 b2 ib_ring ck ring
Cck ck 0 20f
.ic v(xring.ra1)=0 v(xring.rb1)={vdd}
.save v(ck)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach band @BANDS@
  let b0 = $band - 2*floor($band/2)
  let b1 = floor($band/2) - 2*floor($band/4)
  let b2 = floor($band/4)
  let v0 = b0*@VDD@
  let v1 = b1*@VDD@
  let v2 = b2*@VDD@
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  tran @TSTEP@ @TSTOP@ 0 @TSTEP@
  wrdata tune_b$band v(ck)
  destroy all
end
echo fit_done
.endc
.end
