urbel whole transistor loop: 600 MHz carrier at +3.5 %, discontinuous modulation on
* Every analog block on transistors (spice/urbel_core.sp and its nine leaves); the fb-domain
* logic (MASH 1-1-1 and TIE accumulator, rtl/) runs in Icarus through d_cosim, its outputs
* driven into the blocks through kit standard-cell buffers. Ring at N = 12.42 x 50 MHz =
* 621 MHz; the accumulator adds 12.42 - 12 per counted word and toggles req at one carrier
* period, so OUT swallows an edge about every 2.4 reference cycles.
* Start: band, trim and filter voltages preset, first REF edge 1 ns after the first fb edge.
* Figures (benches/loop_post.py): freq_error_ppm (least squares over the last 2 us),
* phase_window_ns (last 1 us), tie_pp_ns, swallows and swallow_miscount (last 2 us).
.include spice/urbel_core.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* preset: band code, pump trim, filter voltage: the vco bench at tt gives band 4 at 624 MHz at
* vctrl = 0.80 V with 399 MHz/V, so 621 MHz sits at 0.79 V
.param band=4 trim=5 vpre=0.79
* The logic's reset is released at 5 ns, so the MASH acts from the start. The first fb edge
* comes at 4.94 ns (measured on this deck at tt: the divider's first cycle from its power-up
* state is partial), and the first REF edge 1 ns after it starts the loop with a 1 ns phase
* error.
.param trst=5n tref0=5.94n

Vdd vdd 0 {vdd}

* ---- reference: 50 MHz, 100 ps edges, through a real source impedance
Vref refs 0 pulse(0 {vdd} {tref0} 100p 100p 9.9n 20n)
Rref refs ref 200

* ---- static controls through 1 kOhm (the register block's drivers stand here)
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

* ---- the IP
Xcore vdd 0 en ref band0 band1 band2 trim0 trim1 trim2 trim3 hold hsel0 hsel1
+ ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 req oen fb ck out urbel_core
* OUT into the 1 pF clock spine
Cout out 0 1p

* ---- fb-domain logic: fb and rst_n in through adc_bridge, d_cosim, dac_bridge out, then a
* kit buffer each (the logic's output cells). rst_n falls at 1 ns (d_cosim runs the Verilog
* only on an input event), released at trst.
Vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {trst} 0 {trst + 100p} {vdd})
Rrst rsts rst_n 1k
Cfbin fb 0 5f
aadc [fb rst_n] [fb_d rst_n_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [fb_d rst_n_d] [ndiv4_d ndiv3_d ndiv2_d ndiv1_d ndiv0_d req_d] logic_fbdom
.model logic_fbdom d_cosim simulation="ivlng" delay=0.4n
+ sim_args=["$ROOT/build/logic/loop_logic.vvp" "+fcw_int=12" "+fcw_frac=7046431" "+nc_int=12" "+nc_frac=0" "+dssc=1"]
adac [ndiv4_d ndiv3_d ndiv2_d ndiv1_d ndiv0_d req_d] [ndiv4_r ndiv3_r ndiv2_r ndiv1_r ndiv0_r req_r] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
xb4 ndiv4_r 0 0 vdd vdd ndiv4 sky130_fd_sc_hd__buf_2
xb3 ndiv3_r 0 0 vdd vdd ndiv3 sky130_fd_sc_hd__buf_2
xb2 ndiv2_r 0 0 vdd vdd ndiv2 sky130_fd_sc_hd__buf_2
xb1 ndiv1_r 0 0 vdd vdd ndiv1 sky130_fd_sc_hd__buf_2
xb0 ndiv0_r 0 0 vdd vdd ndiv0 sky130_fd_sc_hd__buf_2
xbr req_r   0 0 vdd vdd req   sky130_fd_sc_hd__buf_2
* wires from the logic to the mmd and sel: about 100 um each
cw4 ndiv4 0 20f
cw3 ndiv3 0 20f
cw2 ndiv2 0 20f
cw1 ndiv1 0 20f
cw0 ndiv0 0 20f
cwr req   0 20f

.ic v(xcore.vctrl)={vpre} v(xcore.xlf.n1)={vpre}
.option method=trap klu xtrtol=7
* KLU halves the time per step on this size of circuit; xtrtol keeps the timestep control of
* the analog blocks (ngspice drops trtol to 1 when XSPICE devices are present)
.control
set num_threads=1
tran 20p 4u 0 30p
rusage totiter
set wr_singlescale
set wr_vecnames
let vctrl = v(xcore.vctrl)
wrdata loop_wave.txt v(ref) v(fb) v(ck) v(out) v(req) vctrl
quit
.endc
.end
