urbel push: the ring's supply push at 50 MHz on the 700 MHz band at its lock point
* The power bench replaces the MODELS AND CELLS lines with its corner's header and netlist and
* fills the PRESET lines. As in the vco bench, only the ring sits on the rippled supply.

* MODELS AND CELLS
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/spice/bias.sp
.include $ROOT/spice/ring.sp
.include $ROOT/spice/mmd.sp
.include $ROOT/spice/div2.sp
.include $ROOT/spice/sel.sp
.include $ROOT/spice/spine.sp

* PRESET
.param band=6
.param vlock=0.8
.param ripple=10m

* SUPPLIES
* The dividers' supply rises in 0.5 ns: off at the operating point, their dynamic nodes do not
* stall it.
Vdd vdd 0 dc {vdd} sin({vdd} {ripple} 50meg)
Vdb vdb 0 {vdd}
Vdl vdl 0 pwl(0 0 0.5n {vdd})

* BIAS
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdb 0 en ib_cp ib_ring bias
XMCP ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10   $ the pump's 10-unit diode
cw_ibcp ib_cp 0 20f
cw_ibring ib_ring 0 20f

* RING
* vctrl through 5 kOhm (the loop filter's impedance order), band bits through 1 kOhm
Vctl vcs 0 {vlock}
Rctl vcs vctrl 5k
cw_vctrl vctrl 0 6f
Vb0 b0s 0 {vdd*(band%2)}
Rb0 b0s b0 1k
Vb1 b1s 0 {vdd*(floor(band/2)%2)}
Rb1 b1s b1 1k
Vb2 b2s 0 {vdd*(floor(band/4)%2)}
Rb2 b2s b2 1k
Xring vdd 0 vctrl b0 b1 b2 ib_ring ck ring

* CK LOADS
* As the fits load ck: the mmd's first 2/3 cell with its modulus input low, its output loaded
* as by the second cell's clock, div2, and sel with oen high and no request, into the spine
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
.save v(ck) v(vdd)
.option method=trap klu

.control
set num_threads=1
tran 10p 61n 0 14p
rusage all
set wr_singlescale
set wr_vecnames
wrdata push_wave.txt v(ck) v(vdd)
quit
.endc
.end
