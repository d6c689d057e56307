pump_dev_hold: hold taps driving the loop filter; pumping stopped while hold = 1
* Up pulses 5 ns long every 20 ns run all through (in hold they must not pump). vctrl and C1
* start at 0.6 V; hold = 1 from 0.2 us: VHI, then VLO from 1.2 us, then VMID from 2.2 us.
* Settle: time from the hold or hsel edge until vctrl stays within 5 mV of its value 1 us later.
* C1 (the filter's inner node) follows through R1 (R1*C1 about 0.37 us at typical).
.option method=trap
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VEN en 0 {vdd}
XB vdd 0 en ibcp ibring bias
XLR ibring ibring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
.subckt binv a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt bbuf a y vdd
X1 a m vdd binv
X2 m y vdd binv
.ends
* up pulses 5 ns long every 20 ns all through (they must not pump while hold = 1)
VPU pu 0 pulse(0 {vdd} 5n 50p 50p 5.2n 20n)
VPUB pub 0 pulse({vdd} 0 5n 50p 50p 5.2n 20n)
VPD pd 0 pulse(0 {vdd} 10n 50p 50p 0.2n 20n)
VPDB pdb 0 pulse({vdd} 0 10n 50p 50p 0.2n 20n)
XBU pu up vddc bbuf
XBUB pub upb vddc bbuf
XBD pd dn vddc bbuf
XBDB pdb dnb vddc bbuf
VT0 t0 0 {vdd}
VT1 t1 0 0
VT2 t2 0 {vdd}
VT3 t3 0 0
* hold from 0.2 us to 4.2 us; hsel: 10 (VHI) to 1.2 us, 00 (VLO) to 2.2 us, 01 (VMID) to 4.2 us
VHR hr 0 pwl(0 0 0.2u 0 0.2001u {vdd} 4.2u {vdd} 4.2001u 0)
VS0R s0r 0 pwl(0 0 2.2u 0 2.2001u {vdd})
VS1R s1r 0 pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
XBH hr hold vddc bbuf
XBS0 s0r hs0 vddc bbuf
XBS1 s1r hs1 vddc bbuf
XCP vddc 0 up upb dn dnb t0 t1 t2 t3 hold hs0 hs1 ibcp vcp cp
VM vcp vctrl 0
XLF vctrl 0 lf
.ic v(vctrl)=0.6 v(xlf.n1)=0.6 v(vcp)=0.6
.control
set num_threads=1
tran 50p 4.2u
meas tran vhi find v(vctrl) at=1.19u
meas tran vhi_c1 find v(xlf.n1) at=1.19u
let lo = vhi-0.005
meas tran t_hi when v(vctrl)=lo rise=1 td=0.2u
let t_hi_ns = (t_hi-0.2u)*1e9
meas tran vlo find v(vctrl) at=2.19u
meas tran vlo_c1 find v(xlf.n1) at=2.19u
let hi = vlo+0.005
meas tran t_lo when v(vctrl)=hi fall=1 td=1.2u
let t_lo_ns = (t_lo-1.2u)*1e9
meas tran vmid find v(vctrl) at=4.19u
meas tran vmid_c1 find v(xlf.n1) at=4.19u
meas tran vmid_c1_1us find v(xlf.n1) at=3.2u
meas tran vmid_rip pp v(vctrl) from=3.5u to=4.19u
echo "hold_vhi_v = $&vhi"
echo "hold_vhi_c1_v = $&vhi_c1"
echo "hold_settle_hi_ns = $&t_hi_ns"
echo "hold_vlo_v = $&vlo"
echo "hold_vlo_c1_v = $&vlo_c1"
echo "hold_settle_lo_ns = $&t_lo_ns"
echo "hold_vmid_v = $&vmid"
echo "hold_vmid_c1_1us_v = $&vmid_c1_1us"
echo "hold_vmid_c1_2us_v = $&vmid_c1"
echo "hold_vmid_ripple_v = $&vmid_rip"
meas tran idd_hold avg i(VDDC) from=3.5u to=4.19u
let p_hold_mw = -idd_hold*1e3*v(vddc)[0]
echo "power_hold_mw = $&p_hold_mw"
.endc
.end
