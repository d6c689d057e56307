fit mmd: ck-to-fb delay and the word-to-count latency
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* ck at @FCK@ Hz from a pulse source through the ring's two output inverters, loaded by
* div2 and the wire. The word is @OLD@ until the first fb rising edge after @TTRIG@ s;
* a flop clocked by fb (the logic's own stand-in, 1 ns clock-to-output) then presents @NEW@
* through kit buffers and wire, as the loop deck drives ndiv. The driver finds the fb edge
* before the change and the first fb cycle of the new length.
* Supplies ramp up in 2 ns from zero (uic): the divider's dynamic nodes give the operating
* point search no unique answer. From zero the divider may take a first cycle of any
* length (up to 31 periods), so the word changes only after @TTRIG@ s.
Vdd vdd 0 pwl(0 0 2n {vdd})
Vdr vdr 0 pwl(0 0 2n {vdd})

* CK
Vck cks 0 pulse(0 {vdd} 3n 50p 50p {0.5/@FCK@-50p} {1/@FCK@})
XPa cka cks vdr vdr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa cka cks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb ck cka vdr vdr sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNb ck cka 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdiv2 vdd 0 ck ck2 div2
cw_ck ck 0 20f
cw_ck2 ck2 0 4f
Csel ck 0 3f                        $ sel's retiming input

* WORD: flop on fb, bridges, kit buffers
Vtrig trigs 0 pwl(0 0 @TTRIG@ 0 {@TTRIG@+50p} {vdd})
aadc [fb trigs] [fb_d trig_d] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aff trig_d fb_d NULL NULL q qb word_ff
.model word_ff d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0 rise_delay=10p fall_delay=10p)
adac [q qb] [qa qba] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p)
@WORD@
cw0 p0 0 20f
cw1 p1 0 20f
cw2 p2 0 20f
cw3 p3 0 20f
cw4 p4 0 20f

* MMD, fb into the pfd and the logic
Xmmd vdd 0 ck p0 p1 p2 p3 p4 fb mmd
Rref ref 0 200
Xpfd vdd 0 ref fb up upb dn dnb pfd
cw_fb fb 0 10f
Cfbin fb 0 5f

.save v(ck) v(fb) v(p0) v(p1) v(p2) v(p3) v(p4)
.option method=trap klu
.control
set num_threads=1
tran 5p @TSTOP@ 0 30p uic
set wr_singlescale
set wr_vecnames
wrdata @WAVE@ v(ck) v(fb) v(p0) v(p1) v(p2) v(p3) v(p4)
echo fit_done
.endc
.end
