urbel agree: whole transistor loop in integer mode, N = 12, reference phase and frequency steps
* A plain run replaces $ROOT with the project's root and runs in its own folder. A command
* bench also replaces the MODELS AND CELLS lines with its corner's header and netlist, fills
* the PRESET lines from the model's prediction, and writes start.ic (see START).

* MODELS AND CELLS
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include $ROOT/spice/bias.sp
.include $ROOT/spice/pfd.sp
.include $ROOT/spice/cp.sp
.include $ROOT/spice/lf.sp
.include $ROOT/spice/ring.sp
.include $ROOT/spice/mmd.sp
.include $ROOT/spice/div2.sp
.include $ROOT/spice/sel.sp
.include $ROOT/spice/spine.sp

.include $ROOT/spice/urbel_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* PRESET
* The defaults are this deck's own at tt: the loop settles at vctrl = 0.75 V in band 4.
.param band=4
.param trim=5
.param vpre=0.75
.param vc1=0.75
.param tref0=17.56n

* STIMULUS
* The dividers start from zero, so fb's first cycles are partial (edges at 0.12, 9.83 and
* 16.61 ns, then every 20 ns, at tt on this deck). A lone REF edge after each partial cycle
* (Vref0) and the regular train from tref0 put a REF crossing 1 ns after each fb edge, so the
* loop starts with 1 ns of phase error and no extra pump pulse. The bench finds the edges at
* the corner in a run of the first 80 ns and rewrites Vref0 and tref0. The model runs the
* steps and the end of the transient as this deck sets them, and the lock figures are read
* over the last 1 us.
.param trst=5n
.param tref=20n tphase=0.6u tfreq=1.2u dphase=1n fstep=1.001
.param nref1={floor((tphase - tref0)/tref) + 1}
.param tref1={tref0 + dphase + nref1*tref}
.param nref2={floor((tfreq - tref1)/tref) + 1}
.param tref2={tfreq + (tref1 + nref2*tref - tfreq)/fstep}

Vdd vdd 0 {vdd}

* REFERENCE
* Four sources in series, one active at a time: the lone early edges, 50 MHz until the
* phase step, the same 1 ns late until the frequency step, then 50.05 MHz from the phase the
* reference had reached at that step.
Vref0 refz 0    pwl(0 0 1.07n 0 1.17n {vdd} 4.97n {vdd} 5.07n 0 10.78n 0 10.88n {vdd} 14.1n {vdd} 14.2n 0)
Vref1 refa refz pulse(0 {vdd} {tref0} 100p 100p {tref/2 - 100p} {tref} {nref1})
Vref2 refb refa pulse(0 {vdd} {tref1} 100p 100p {tref/2 - 100p} {tref} {nref2})
Vref3 refs refb pulse(0 {vdd} {tref2} 100p 100p {tref/2/fstep - 100p} {tref/fstep})
Rref refs ref 200

* STATIC CONTROLS
Ven   ens   0 {vdd}
Ren   ens   en 1k
Voen  oens  0 {vdd}
Roen  oens  oen 1k
Vhold holds 0 0
Rhold holds hold 1k
Vhs0  hs0s  0 0
Rhs0  hs0s  hsel0 1k
Vhs1  hs1s  0 0
Rhs1  hs1s  hsel1 1k
Vb0 b0s 0 {vdd*(band%2)}
Rb0 b0s band0 1k
Vb1 b1s 0 {vdd*(floor(band/2)%2)}
Rb1 b1s band1 1k
Vb2 b2s 0 {vdd*(floor(band/4)%2)}
Rb2 b2s band2 1k
Vt0 t0s 0 {vdd*(trim%2)}
Rt0 t0s trim0 1k
Vt1 t1s 0 {vdd*(floor(trim/2)%2)}
Rt1 t1s trim1 1k
Vt2 t2s 0 {vdd*(floor(trim/4)%2)}
Rt2 t2s trim2 1k
Vt3 t3s 0 {vdd*(floor(trim/8)%2)}
Rt3 t3s trim3 1k

* CORE
Xcore vdd 0 en ref band0 band1 band2 trim0 trim1 trim2 trim3 hold hsel0 hsel1
+ ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 req oen fb ck out urbel_core
Cout out 0 1p                                 $ clock spine

* FB-DOMAIN LOGIC
* d_cosim runs the Verilog only on an input event, so rst_n falls at 1 ns.
Vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {trst} 0 {trst + 100p} {vdd})
Rrst rsts rst_n 1k
Cfbin fb 0 5f
aadc [fb rst_n] [fb_d rst_n_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [fb_d rst_n_d] [ndiv4_d ndiv3_d ndiv2_d ndiv1_d ndiv0_d req_d] logic_fbdom
.model logic_fbdom d_cosim simulation="ivlng" delay=0.4n
+ sim_args=["$ROOT/build/logic/loop_logic.vvp" "+mode=0" "+nc_int=12" "+nc_frac=0" "+spread=0"
+ "+dssc=0" "+fcw_int=12" "+fcw_frac=0"]
adac [ndiv4_d ndiv3_d ndiv2_d ndiv1_d ndiv0_d req_d] [ndiv4_r ndiv3_r ndiv2_r ndiv1_r ndiv0_r req_r] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
xb4 ndiv4_r 0 0 vdd vdd ndiv4 sky130_fd_sc_hd__buf_2
xb3 ndiv3_r 0 0 vdd vdd ndiv3 sky130_fd_sc_hd__buf_2
xb2 ndiv2_r 0 0 vdd vdd ndiv2 sky130_fd_sc_hd__buf_2
xb1 ndiv1_r 0 0 vdd vdd ndiv1 sky130_fd_sc_hd__buf_2
xb0 ndiv0_r 0 0 vdd vdd ndiv0 sky130_fd_sc_hd__buf_2
xbr req_r   0 0 vdd vdd req   sky130_fd_sc_hd__buf_2
cw4 ndiv4 0 20f                               $ logic to mmd and sel, about 100 um each
cw3 ndiv3 0 20f
cw2 ndiv2 0 20f
cw1 ndiv1 0 20f
cw0 ndiv0 0 20f
cwr req   0 20f

* START
* The whole loop has no operating point at the fast corner (gmin and source stepping fail), so
* the run starts from initial conditions: the analog blocks' operating point with the filter
* held at its preset and the ring's first stage apart, from a run of this deck without the
* dividers, output stage and spine (start.ic). Their nodes start from zero at full supply.
* The pfd's reset loop has a mid-rail operating point, from which the run would leave with
* either flip-flop set, so both start reset.
.ic v(xcore.vctrl)={vpre} v(xcore.xlf.n1)={vc1} v(xcore.xring.ra1)=0 v(xcore.xring.rb1)={vdd}
.ic v(xcore.xpfd.au)=0 v(xcore.xpfd.ad)=0 v(xcore.xpfd.xu.n2)={vdd} v(xcore.xpfd.xd.n2)={vdd}
.include start.ic
.save v(ref) v(fb) v(xcore.vctrl)
* ngspice drops trtol to 1 when XSPICE devices are present, and xtrtol restores the analog
* blocks' own timestep control.
.option method=trap klu xtrtol=7

.control
set num_threads=1
tran 20p 2.4u 0 30p uic
rusage all
set wr_singlescale
set wr_vecnames
let vctrl = v(xcore.vctrl)
wrdata agree_wave.txt v(ref) v(fb) vctrl
quit
.endc
.end
