pfd bench: phase sweep at 50 MHz, minimum pulse, linearity near zero, skew, power
* ref and fb: 100 ps edges through 200 ohm; fb delayed by ph (ph > 0: ref leads).
* Each point runs 110 ns (five reference cycles) and reads the cycle 80-100 ns.
* Widths are the time integral of the output over one period divided by the supply.
.param ph=0
Vdd vdd 0 {vdd}
Vr rs 0 pulse(0 {vdd} 12n 100p 100p 9.9n 20n)
Rr rs ref 200
Vf fs 0 pulse(0 {vdd} {12n+ph} 100p 100p 9.9n 20n)
Rf fs fb 200
Xp vdd 0 ref fb up upb dn dnb pfd
* outputs loaded by the pump's switch gates and wire
Cu up 0 20f
Cub upb 0 20f
Cd dn 0 20f
Cdb dnb 0 20f
.csparam vddc={vdd}
.option method=trap
.tran 2p 110n
.control
set num_threads=1
setplot const
let phv = vector(42)
let netv = vector(42)
let minw = 1
let k = 0
foreach p -10n -9n -8n -7n -6n -5n -4n -3n -2n -1.5n -1n -0.9n -0.8n -0.7n -0.6n -0.5n -0.4n -0.3n -0.2n -0.1n 0 0.1n 0.2n 0.3n 0.4n 0.5n 0.6n 0.7n 0.8n 0.9n 1n 1.5n 2n 3n 4n 5n 6n 7n 8n 9n 9.5n 10n
  alterparam ph=$p
  reset
  run
  meas tran upw integ v(up) from=80n to=100n
  meas tran dnw integ v(dn) from=80n to=100n
  let uw = upw/vddc
  let dw = dnw/vddc
  let const.phv[const.k] = $p
  let const.netv[const.k] = uw - dw
  if uw < const.minw
    let const.minw = uw
  end
  if dw < const.minw
    let const.minw = dw
  end
  let const.k = const.k + 1
  destroy
end
setplot const
* report every point: net width (up - dn) against the phase, in ps
let i = 0
while i < 42
  let a = phv[i]*1e12
  let b = netv[i]*1e12
  echo "sweep: phase_ps $&a net_ps $&b"
  let i = i + 1
end
* linearity near zero: least-squares line over -1..+1 ns (indices 10..30)
let xs = vector(21)
let ys = vector(21)
let i = 0
while i < 21
  let xs[i] = phv[i+10]
  let ys[i] = netv[i+10]
  let i = i + 1
end
let mx = mean(xs)
let my = mean(ys)
let gain_fine = mean((xs-mx)*(ys-my))/mean((xs-mx)*(xs-mx))
let dev = ys - my - gain_fine*(xs-mx)
let nonlin_fine_ps = vecmax(abs(dev))*1e12
let offset_ps = (my - gain_fine*mx)*1e12
* whole range -9.5..+9.5 ns: worst error against the ideal (net = phase)
let errall = 0
let i = 1
while i < 41
  let e = abs(netv[i] - phv[i])
  if e > errall
    let errall = e
  end
  let i = i + 1
end
let err_range_ps = errall*1e12
let min_pulse_ps = minw*1e12
echo "gain_fine = $&gain_fine"
echo "nonlin_fine_ps = $&nonlin_fine_ps"
echo "offset_ps = $&offset_ps"
echo "err_range_ps = $&err_range_ps"
echo "min_pulse_ps = $&min_pulse_ps"
* ---- zero phase: pulse widths at half supply, true/complement skew, power
alterparam ph=0
reset
run
meas tran wup0 trig v(up) val=0.9 rise=4 targ v(up) val=0.9 fall=4
meas tran wdn0 trig v(dn) val=0.9 rise=4 targ v(dn) val=0.9 fall=4
meas tran sk1 trig v(up) val=0.9 rise=4 targ v(upb) val=0.9 fall=4
meas tran sk2 trig v(up) val=0.9 fall=4 targ v(upb) val=0.9 rise=4
meas tran sk3 trig v(dn) val=0.9 rise=4 targ v(dnb) val=0.9 fall=4
meas tran sk4 trig v(dn) val=0.9 fall=4 targ v(dnb) val=0.9 rise=4
meas tran ia0 avg i(Vdd) from=80n to=100n
let w_up0_ps = wup0*1e12
let w_dn0_ps = wdn0*1e12
let skm = abs(sk1)
if abs(sk2) > skm
  let skm = abs(sk2)
end
if abs(sk3) > skm
  let skm = abs(sk3)
end
if abs(sk4) > skm
  let skm = abs(sk4)
end
let skew_max_ps = skm*1e12
let power0_uw = -ia0*vddc*1e6
echo "w_up0_ps = $&w_up0_ps"
echo "w_dn0_ps = $&w_dn0_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "power0_uw = $&power0_uw"
alterparam ph=5n
reset
run
meas tran ia5 avg i(Vdd) from=80n to=100n
let power5_uw = -ia5*vddc*1e6
echo "power5_uw = $&power5_uw"
.endc
.end
