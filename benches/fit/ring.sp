fit ring: tuning of band @BAND@, vctrl stepped down a staircase
.include @HEADER@
.include @NETLIST@
@TEMP@

* The ring as the loop has it: ib from the bias block, ck loaded by the mmd's first cell, div2
* and sel, vctrl through 5 kOhm (the loop filter's impedance order), band bits through 1 kOhm.
* The run starts at 0.8 V, steps to vdd and then down the grid; at each step the driver
* counts ck edges in a window after the settling time.
* The ck loads are supplied from vdl, which rises in 0.5 ns from zero: with them powered,
* their dynamic nodes gave the operating point no unique answer (it did not converge at the
* fast corner). Every window opens more than 10 ns later.
Vdd vdd 0 {vdd}
Vdl vdl 0 pwl(0 0 0.5n {vdd})

* BIAS
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ib_cp ibb bias
XMCP ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10   $ the pump's 10-unit diode
cw_ibcp ib_cp 0 20f
cw_ibring ibb 0 20f
Iadd vdd ibb @IADD@                 $ test current added to ib, 0 for the tuning curve
Vsib ibb ib 0

* RING
Vctl vcs 0 pwl(@STAIRS@)
Rctl vcs vctrl 5k
cw_vctrl vctrl 0 6f
Vb0 b0s 0 @B0@
Rb0 b0s b0 1k
Vb1 b1s 0 @B1@
Rb1 b1s b1 1k
Vb2 b2s 0 @B2@
Rb2 b2s b2 1k
Xring vdd 0 vctrl b0 b1 b2 ib ck ring

* CK LOADS
* The mmd's first 2/3 cell is the part of the mmd that ck drives. It stands in for the whole
* mmd, with its output loaded as by the second cell's clock (the cell's own 25 fF) and its
* modulus input held low, as at N = 12: band 4's table at tt moved by at most 0.04 % against the
* whole mmd, at 0.4 of its CPU time. div2, and sel with oen high and no request, into the spine
* and 1 pF.
Rp0 p0 0 1k
Xmmd0 vdl 0 ck mi0 p0 fo0 mn0 mmd_c23f
Rmi0 mi0 0 1k
Cfo0 fo0 0 25f                      $ second cell's clock
Cmn0 mn0 0 3f                       $ the fb inverter's gate
Cw1 ck 0 4f                         $ ck across the first cell
Xdiv2 vdl 0 ck ck2 div2
Voen oens 0 {vdd}
Roen oens oen 1k
Rreq req 0 1k
Xsel vdl 0 ck ck2 req oen sel_out sel
Xspn vdl 0 sel_out out spine
Cout out 0 1p
cw_ck ck 0 20f
cw_ck2 ck2 0 4f
cw_selout sel_out 0 2f

.ic v(xring.ra1)=0 v(xring.rb1)={vdd}
.save v(ck) v(vctrl) i(vsib)
.option method=trap klu
.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(ck) v(vctrl) i(vsib)
echo fit_done
.endc
.end
