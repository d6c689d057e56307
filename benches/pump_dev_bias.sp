pump_dev_bias: bias currents with en = 0 and en = 1, start-up time, and the currents at -40 and 125 C
* Both outputs load a receiving block's diode (10 nfet units w=1 l=2); en rises at 1 us.
.option method=trap
VDD vdd 0 {vdd}
VEN en 0 pwl(0 0 1u 0 1.1u {vdd})
XB vdd 0 en icp iring bias
VM1 icp icpl 0
XL1 icpl icpl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
VM2 iring iringl 0
XL2 iringl iringl 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
.control
set num_threads=1
tran 2n 6u
meas tran i_off find i(VM1) at=0.9u
meas tran i_on find i(VM1) at=5.9u
meas tran idd_off find i(VDD) at=0.9u
let i90 = 0.9*i_on
meas tran t_on when i(VM1)=i90 cross=1
let icp_off_na = i_off*1e9
let idd_off_ua = -idd_off*1e6
let t_start_us = (t_on-1e-6)*1e6
echo "icp_off_na = $&icp_off_na"
echo "idd_off_ua = $&idd_off_ua"
echo "t_start_us = $&t_start_us"
let vd = v(vdd)[0]
set vds = "$&vd"
alter VEN dc=$vds
op
let a=i(VM1)*1e6
let b=i(VM2)*1e6
let p=-i(VDD)*v(vdd)*1e3
echo "icp_ua = $&a"
echo "iring_ua = $&b"
echo "power_mw = $&p"
let vp = v(icp)
echo "vpin_v = $&vp"
let c=v(xb.vfb)
echo "vfb_v = $&c"
let c=v(xb.vgo)
echo "vgo_v = $&c"
let c=v(xb.vbn)
echo "vbn_v = $&c"
option temp=-40
op
let a=i(VM1)*1e6
echo "icp_m40_ua = $&a"
let p=-i(VDD)*v(vdd)*1e3
echo "power_m40_mw = $&p"
option temp=125
op
let a=i(VM1)*1e6
echo "icp_125_ua = $&a"
let p=-i(VDD)*v(vdd)*1e3
echo "power_125_mw = $&p"
.endc
.end
