pump_dev_lf: loop filter impedance and the open-loop gain it gives (Kvco/N 28.5 MHz/V)
* Icp as bias and cp make it: Icp*R1 = 2 * 0.5135*vdd * R1/rset, rset = 4*R1, so 0.2568*vdd/R1
* with R1 the corner's own value (two units measured here): 20 uA at typical.
* G(f) = Icp * (Kvco/N) * Z(f) / (j*2*pi*f) * exp(-j*2*pi*f*Tref/2), Kvco in Hz/V, Tref = 20 ns.
* 0.1 pF at vctrl stands for the pump's output (60 fF measured) and the ring's input.
.param icp=20u kvn=28.5e6 td=10n
IIN 0 vctrl dc 0 ac 1
XLF vctrl 0 lf
CPAR vctrl 0 0.1p
RDC vctrl 0 1e12
VRT rt 0 1
XRT1 rt rtm 0 sky130_fd_pr__res_high_po w=1 l=34.6
XRT2 rtm 0 0 sky130_fd_pr__res_high_po w=1 l=34.6
VDDREF vddref 0 {vdd}
.control
set num_threads=1
op
let r1 = -1/i(VRT)
let icp = 0.2568*v(vddref)/r1
set icps = "$&icp"
let r1k = r1/1000
let icpu = icp*1e6
echo "r1_kohm = $&r1k"
echo "icp_ua = $&icpu"
ac dec 400 10k 100meg
let z = v(vctrl)
let g = $icps*28.5e6*z/j(2*pi*frequency)
let gm = abs(g)
let ph0 = 180 + 180/pi*cph(g)
meas ac fc_hz when gm=1
meas ac pm_nodelay_deg find ph0 when gm=1
let fc_mhz = fc_hz/1e6
let pm_delay_deg = pm_nodelay_deg - 360*fc_hz*10e-9
echo "bandwidth_mhz = $&fc_mhz"
echo "phase_margin_nodelay_deg = $&pm_nodelay_deg"
echo "phase_margin_deg = $&pm_delay_deg"
.endc
.end
