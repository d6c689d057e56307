pump kvco: the ring at band @BAND@, vctrl at @V1@ and @V2@ V
.include @HEADER@
.include @NETLIST@

* The ring as the loop has it, with the fit ring deck's ck loads, and vctrl through 5 kOhm (the
* loop filter's impedance order). Each level starts from its own operating point, so the ring
* needs only its control path's settling from the operating point's currents. An ac point at each
* level gives the ring's control input at 50 MHz, its current over the voltage at its pin.
Vdd vdd 0 {vdd}
Vdl vdl 0 pwl(0 0 0.5n {vdd})

* BIAS
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ib_cp ibb bias
XMCP ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10   $ the pump's 10-unit diode
cw_ibcp ib_cp 0 20f
cw_ibring ibb 0 20f

* RING
Vctl vcs 0 dc @V1@ ac 1
Rctl vcs vctrl 5k
Vb0 b0s 0 @B0@
Rb0 b0s b0 1k
Vb1 b1s 0 @B1@
Rb1 b1s b1 1k
Vb2 b2s 0 @B2@
Rb2 b2s b2 1k
Xring vdd 0 vctrl b0 b1 b2 ibb ck ring

* CK LOADS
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
.save v(ck) v(vctrl) i(vctl)
.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIRST LEVEL
alter vctl dc = @V1@
ac lin 1 50meg 50meg
let yr = real((0 - vctl#branch)/v(vctrl))
let yi = imag((0 - vctl#branch)/v(vctrl))
echo "fitval level.v 1 @V1@"
echo "fitval level.yr 1 $&yr"
echo "fitval level.yi 1 $&yi"
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata level1.txt v(ck)

* SECOND LEVEL
alter vctl dc = @V2@
ac lin 1 50meg 50meg
let yr = real((0 - vctl#branch)/v(vctrl))
let yi = imag((0 - vctl#branch)/v(vctrl))
echo "fitval level.v 2 @V2@"
echo "fitval level.yr 2 $&yr"
echo "fitval level.yi 2 $&yi"
tran @TSTEP@ @TSTOP@ 0 @TMAX@
wrdata level2.txt v(ck)
echo pump_done
.endc
.end
