urbel bring-up loop on behavioural blocks (not a sign-off bench)
* Behavioural ring (d_osc, linear tuning fitted to the ring's tt curve near 621 MHz),
* behavioural divider and selector (benches/loop_behav.sv around the real fb-domain logic in
* d_cosim), XSPICE tri-state pfd with a 200 ps reset, behavioural pump; the loop filter is the
* real lf block (kit R and C).
* Same figures and windows as the transistor loop bench: 600 MHz carrier at +3.5 %,
* N = 12.42, discontinuous modulation on, preset filter voltage, 1 ns phase error, 4 us.
.param fref=50e6 kvco=354e6 f0=621e6 v0=0.8 icp=20u
* reset released at 100 ns; the first fb edge then comes at 116.9 ns (measured on this deck),
* so the first REF edge at 117.9 ns starts the loop with a 1 ns phase error
.param trst=100n tref0=117.9n

Vdd vdd 0 {vdd}
* reference through a real source impedance with 100 ps edges
Vref refs 0 pulse(0 {vdd} {tref0} 100p 100p {0.5/fref - 100p} {1/fref})
Rref refs ref 200
Cref ref 0 10f
* rst_n starts high and falls at 1 ns: d_cosim runs the Verilog only on an input event
Vrst rsts 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {trst} 0 {trst + 100p} {vdd})
Rrst rsts rst 1k

* loop filter: the product block
xlf vctrl 0 lf
.ic v(vctrl)={v0} v(xlf.n1)={v0}

* behavioural ring: control voltage to digital clock
aosc vctrl ckd vco
.model vco d_osc(cntl_array=[0 1.8] freq_array=[337.8e6 975e6]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)

* logic and behavioural digital blocks
abr [ref rst] [refd rstd] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
acos [ckd rstd] [fbd outd reqd] behav
.model behav d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/loop_behav.vvp"] delay=1p
adac [ckd fbd outd reqd] [ck fb out req] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* tri-state pfd: two flip-flops with D high, reset by their AND through 200 ps
ahi hi pull1
.model pull1 d_pullup(load=1f)
alo lo pull0
.model pull0 d_pulldown(load=1f)
aup hi refd lo rstp upd upbd pfdff
adn hi fbd  lo rstp dnd dnbd pfdff
.model pfdff d_dff(clk_delay=50p set_delay=50p reset_delay=50p rise_delay=10p fall_delay=10p)
arst [upd dnd] rstp and200
.model and200 d_and(rise_delay=200p fall_delay=50p)
adacp [upd dnd] [up dn] dacb

* behavioural pump into the filter
Bcp 0 vctrl I={icp*(v(up) - v(dn))/vdd}

.option method=trap
.control
set num_threads=1
tran 20p 4u 0 20p
set wr_singlescale
set wr_vecnames
wrdata loop_wave.txt v(ref) v(fb) v(ck) v(out) v(req) v(vctrl)
quit
.endc
.end
