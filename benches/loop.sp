urbel loop: whole transistor loop, 600 MHz carrier at +3.5 %, swallows on
.include spice/urbel_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* RATIO
* The post step reads these three from the run's deck.
.param fref=50e6 ratio=12.42 carrier=600e6

* PRESET
* The loop settles at vctrl = 0.80 V in band 4 at tt (this deck).
.param band=4 trim=5 vpre=0.80
* The divider's first cycle from its power-up state is partial (fb edges at 5.09 and 16.55 ns
* at tt on this deck). A lone REF edge at tfirst and the regular train from tref0 put a REF
* crossing 1 ns after each, so the loop starts with 1 ns of phase error and no extra pump
* pulse. The logic takes up FCW 12.42 about 0.27 us after its reset, and the loop settles from
* that step by about 1.2 us at tt, so the run ends 2 us after that.
.param trst=5n tfirst=6.04n tref0=17.50n

Vdd vdd 0 {vdd}

* REFERENCE
Vref0 refz 0 pulse(0 {vdd} {tfirst} 100p 100p {min(4n, (tref0 - tfirst)/2)} {1/fref} 1)
Vref refs refz pulse(0 {vdd} {tref0} 100p 100p {0.5/fref - 100p} {1/fref})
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
+ sim_args=["$ROOT/build/logic/loop_logic.vvp" "+mode=2" "+nc_int=12" "+nc_frac=0" "+fcw_int=12"
+ "+fcw_frac=7046431" "+dssc=1"]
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

.ic v(xcore.vctrl)={vpre} v(xcore.xlf.n1)={vpre}
.save v(ref) v(fb) v(ck) v(out) v(req) v(xcore.vctrl)
* ngspice drops trtol to 1 when XSPICE devices are present, and xtrtol restores the analog
* blocks' own timestep control.
.option method=trap klu xtrtol=7
.control
set num_threads=1
tran 20p 3.2u 0 30p
rusage all
set wr_singlescale
set wr_vecnames
let vctrl = v(xcore.vctrl)
wrdata loop_wave.txt v(ref) v(fb) v(ck) v(out) v(req) vctrl
quit
.endc
.end
