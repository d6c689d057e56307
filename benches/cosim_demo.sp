* cosim_demo: the fb-domain logic (urbel_fbdom: MASH 1-1-1 and TIE accumulator) in d_cosim
*
* The logic runs in Icarus through d_cosim (simulation = "ivlng"), compiled before the run:
*   iverilog -g2012 -o build/logic/loop_logic.vvp -s loop_logic rtl/urbel_mash.sv rtl/urbel_tie.sv rtl/urbel_fbdom.sv benches/loop_logic.sv
* loop_logic sets FCW = 12.42 (7046431 / 2^24), N_c = 12.0, dssc = 1 from plusargs below.
* fb: 50 MHz from a pulse source through 300 ohm; rst_n released at 100 ns; 2 us.
* Prints the mean of ndiv over 84 fb cycles (ideal 12.42; the MASH residue over so short a window
* is a few hundredths) and the number of req toggles over the same window (ideal 0.42 * 84 = 35.3).

.option method=trap
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vss vss 0 0

* ---- fb: 50 MHz, 80 ps edges, through a real source impedance, loaded like the logic's clock pin
vfb fbs vss pulse(0 {vdd} 5n 80p 80p 9.92n 20n)
rfb fbs fb 300
cfb fb vss 10f

* ---- rst_n: falls at 1 ns (d_cosim runs the Verilog only on an input event, so the reset
* values reach the outputs only then), released at 100 ns
vrst rsts vss pwl(0 {vdd} 1n {vdd} 1.1n 0 100n 0 100.1n {vdd})
rrst rsts rst_n 300
crst rst_n vss 5f

* ---- the logic: analog in through adc_bridge (threshold vdd/2, 10 ps), d_cosim, dac_bridge out.
* Clock-to-out of the output flops: 10 ps (adc) + 0.40 ns (d_cosim delay) + 50 ps (half the
* dac ramp) = 0.46 ns at the buffer input; 0.62 ns at the buffer output into 23 fF (run at tt).
aadc [fb rst_n] [fb_d rst_n_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [fb_d rst_n_d] [ndiv4_d ndiv3_d ndiv2_d ndiv1_d ndiv0_d req_d] logic_fbdom
.model logic_fbdom d_cosim simulation="ivlng" delay=0.4n
+ sim_args=["$ROOT/build/logic/loop_logic.vvp" "+fcw_int=12" "+fcw_frac=7046431" "+nc_int=12" "+nc_frac=0" "+dssc=1"]
adac [ndiv4_d ndiv3_d ndiv2_d ndiv1_d ndiv0_d req_d] [ndiv4_r ndiv3_r ndiv2_r ndiv1_r ndiv0_r req_r] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)

* ---- each output through a kit standard-cell buffer: the analog side sees a real CMOS driver
xb4 ndiv4_r vss vss vdd vdd ndiv4 sky130_fd_sc_hd__buf_2
xb3 ndiv3_r vss vss vdd vdd ndiv3 sky130_fd_sc_hd__buf_2
xb2 ndiv2_r vss vss vdd vdd ndiv2 sky130_fd_sc_hd__buf_2
xb1 ndiv1_r vss vss vdd vdd ndiv1 sky130_fd_sc_hd__buf_2
xb0 ndiv0_r vss vss vdd vdd ndiv0 sky130_fd_sc_hd__buf_2
xbr req_r   vss vss vdd vdd req   sky130_fd_sc_hd__buf_2
* loads: the mmd's p0..p4 latch inputs and sel's req input (about 3 fF) plus 100 um of wire (20 fF)
cl4 ndiv4 vss 23f
cl3 ndiv3 vss 23f
cl2 ndiv2 vss 23f
cl1 ndiv1 vss 23f
cl0 ndiv0 vss 23f
clr req   vss 23f

* ---- window: 84 whole fb cycles, starting 0.6 ns after an fb edge (outputs settled)
.param tw0=305.6n tw1=1985.6n
.meas tran avg_b4 avg v(ndiv4) from={tw0} to={tw1}
.meas tran avg_b3 avg v(ndiv3) from={tw0} to={tw1}
.meas tran avg_b2 avg v(ndiv2) from={tw0} to={tw1}
.meas tran avg_b1 avg v(ndiv1) from={tw0} to={tw1}
.meas tran avg_b0 avg v(ndiv0) from={tw0} to={tw1}
.meas tran ndiv_mean param='(16*avg_b4 + 8*avg_b3 + 4*avg_b2 + 2*avg_b1 + avg_b0) / vdd'
* clock-to-out at the buffered req output: its first toggle, from the fb edge before it
.meas tran t_req when v(req)={vdd/2} cross=1
.meas tran t_fb1 when v(fb)={vdd/2} rise=1
.meas tran req_clk_to_out_ns param='((t_req - t_fb1) - 20n*floor((t_req - t_fb1)/20n)) * 1e9'

* The transient runs once, from here; req toggles in the window are counted on the
* thresholded output. quit ends the run: without it, batch mode simulates the deck a
* second time, where d_cosim can't restart the Icarus simulation (outputs stay 0).
.control
set num_threads=1
tran 10p 2u
let r = v(req) gt v(vdd)[0]/2
let w = (time gt 305.6n) * (time lt 1985.6n)
let nm1 = length(r) - 1
let nm2 = nm1 - 1
let r_now = r[1,$&nm1]
let r_pre = r[0,$&nm2]
let w_now = w[1,$&nm1]
let flips = abs(r_now - r_pre) * w_now
let req_toggles = mean(flips) * length(flips)
echo "req_toggles = $&req_toggles"
quit
.endc
.end
