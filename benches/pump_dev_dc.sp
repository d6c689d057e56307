pump_dev_dc: pump current up and down against vctrl (0.3-1.45 V), each trim code at 0.8 V,
* leakage with both off, the clamp level (vctrl where the shunt takes all of the up current),
* power, and the pump's own capacitance at vctrl.
* vctrl is forced by a source; bias supplies ib (its ring output loads a 10-unit diode); the
* digital inputs are DC levels. The pump has its own supply source VDDC.
.option method=trap
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VDDC vddc 0 {vdd}
XB vdd 0 en ibcp ibring bias
XLR ibring ibring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
VUP up 0 0
VUPB upb 0 {vdd}
VDN dn 0 0
VDNB dnb 0 {vdd}
VT0 t0 0 {vdd}
VT1 t1 0 0
VT2 t2 0 {vdd}
VT3 t3 0 0
VH hold 0 0
VS0 hs0 0 0
VS1 hs1 0 0
XCP vddc 0 up upb dn dnb t0 t1 t2 t3 hold hs0 hs1 ibcp vc cp
VC vc 0 dc 0.8 ac 1
.control
set num_threads=1
op
let vd = v(vdd)
set vds = "$&vd"
let a=-i(VC)*1e9
echo "ileak_0v8_na = $&a"
let a=-i(VDD)*v(vdd)*1e3
echo "bias_power_mw = $&a"
let a=-i(VDDC)*v(vdd)*1e3
echo "cp_power_trim5_mw = $&a"
alter VC dc=1.15
op
let a=-i(VC)*1e9
echo "ileak_1v15_na = $&a"
alter VC dc=1.2
op
let a=-i(VC)*1e9
echo "ileak_1v2_na = $&a"
* up only
alter VUP dc=$vds
alter VUPB dc=0
dc VC 0.3 1.45 0.01
let iup=i(VC)*1e6
meas dc iup_0v4 find iup at=0.4
meas dc iup_0v8 find iup at=0.8
meas dc iup_1v2 find iup at=1.2
meas dc vclamp_icp when iup=0 fall=1
set upplot = $curplot
* down only
alter VUP dc=0
alter VUPB dc=$vds
alter VDN dc=$vds
alter VDNB dc=0
dc VC 0.3 1.45 0.01
let idn=-i(VC)*1e6
meas dc idn_0v4 find idn at=0.4
meas dc idn_0v8 find idn at=0.8
meas dc idn_1v2 find idn at=1.2
let mis = 200*({$upplot}.iup-idn)/({$upplot}.iup+idn)
meas dc mis_0v4_pct find mis at=0.4
meas dc mis_0v8_pct find mis at=0.8
meas dc mis_1v2_pct find mis at=1.2
let amis = abs(mis)
meas dc mis_max_pct max amis from=0.4 to=1.2
* trim codes at vctrl = 0.8 V, down current (mn) and up current (mp)
alter VC dc=0.8
set code = 0
while $code < 16
  let b0 = $code - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8)
  let x0 = b0*$vds
  let x1 = b1*$vds
  let x2 = b2*$vds
  let x3 = b3*$vds
  alter VT0 dc=$&x0
  alter VT1 dc=$&x1
  alter VT2 dc=$&x2
  alter VT3 dc=$&x3
  alter VUP dc=0
  alter VUPB dc=$vds
  alter VDN dc=$vds
  alter VDNB dc=0
  op
  let idn=-i(VC)*1e6
  set idns = "$&idn"
  alter VUP dc=$vds
  alter VUPB dc=0
  alter VDN dc=0
  alter VDNB dc=$vds
  op
  let iup=i(VC)*1e6
  echo "up_ua_trim$code = $&iup"
  echo "dn_ua_trim$code = $idns"
  let nx = $code + 1
  set code = "$&nx"
end
let a=-i(VDDC)*$vds*1e3
echo "cp_power_trim15_mw = $&a"
* clamp at trim 15 (40 uA): vctrl where the shunt takes all of the up current
dc VC 0.9 1.45 0.005
let iup=i(VC)*1e6
meas dc vclamp_40u when iup=0 fall=1
* capacitance at vctrl, both sources steered off
alter VUP dc=0
alter VUPB dc=$vds
alter VDN dc=0
alter VDNB dc=$vds
alter VC dc=0.8
ac lin 3 0.5e6 1.5e6
let cout = -imag(i(VC))/(2*pi*frequency)*1e15
meas ac cout_ff find cout at=1e6
.endc
.end
