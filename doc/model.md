# Loop model

The loop model (`model/`, C++17) is an event-driven simulator of the whole PLL around the
Verilated logic `urbel_ctrl`. Between events every analog state has a closed form, so we advance
it in one step and never on a fixed time grid. The gains come from the parameter file that the
block fits write at each corner, and the model prints the rows of the specification that are
judged on it (hops, MTIE, peak drop, jitter, bandwidth and phase margin, drift).

## Events and state
The events are REF rising and falling edges, the PFD's up and down rises and its reset, and the
fb rising and falling edges. The state is the time, the C1 and vctrl node voltages, the ring phase
in cycles, the PFD flops and the logic's outputs.

- **Reference.** Ideal edges at 1/fref, with an optional phase step (every edge after the step
  time is late by the step) and an optional frequency step (new period from the step time on, no
  cycle slip).
- **PFD.** Tri-state. A REF edge sets up and an fb edge sets dn, each `pfd.delay_s` later. When
  the second of the two rises, both clear `pfd.reset_s` later, so `pfd.reset_s` is the overlap at
  zero phase error. An edge that arrives while the reset is pending is lost, as in the flops.
- **Pump.** `I = cp.leak + up * Iup(trim) * gup(vctrl) - dn * Idn(trim) * gdn(vctrl)`, where
  `Iup(trim)` is `cp.iup` at 0.8 V and `gup` is the compliance curve `cp.iup_v` normalised to
  0.8 V (linear between grid points). The up current is zero at and above `cp.clamp_v`. The
  current is taken as constant over a segment, and a segment with a pump pulse is at most 50 ps
  long, so the compliance follows vctrl within a pulse.
- **Hold.** With hold asserted the pump is off and its buffer drives vctrl to the tap
  (`cp.hold_v` by hsel) through 2 kOhm. This resistance is our estimate and is not fitted.
- **Filter.** R1 in series with C1, and C2 across, from vctrl to ground. With a constant current
  I from the pump, total charge `Q = C1 v1 + C2 v2` rises as `I t` and the voltage across R1,
  `d = v2 - v1`, relaxes to `d_inf = I R1 C1 / (C1 + C2)` with `tau = R1 C1 C2 / (C1 + C2)`:

      v2(t) = (Q0 + C1 d_inf) / Ct + I t / Ct + (C1 / Ct) (d0 - d_inf) exp(-t / tau)

  In hold the two nodes form a second-order RC network towards the tap, solved with the matrix
  exponential of its 2x2 system. Both forms are exact.
- **Ring.** `f(band, vctrl)` is a monotone cubic (Fritsch-Butland slopes) through the fitted
  `ring.f.bK` points, constant beyond the grid. The phase is `phi(t) = phi0 + integral of f(v2(s))
  ds`. We integrate it with 4-point Gauss-Legendre over segments of at most 2 ns, which is exact to
  far below a femtosecond for this smooth integrand, and find each ring edge (`phi` an integer) by
  Newton's method on the same integral. The ring stops while `en` is low. The table is read at
  v_r, which follows vctrl through the control path's first-order lag, dv_r/dt = (vctrl - v_r)
  2 pi f_p with f_p = `ring.pole_hz` (solved in closed form over each segment, since vctrl is an
  exponential there), and the linear loop multiplies the ring's gain by 1/(1 + s/(2 pi f_p)).
- **Divider.** The mmd fires fb `mmd.delay_s` after the ring edge that completes its count.
  The cycle that starts at fb edge m counts the ndiv that the logic set at fb edge m - p, with
  p = `mmd.p` (plus `--p-offset`), and codes below 4 read as 4. fb falls two ring cycles after it
  rises.
- **Output stage.** OUT is the ring's edge train, `out.delay_s` late. A toggle of req while oen is
  high swallows the third ring edge after it (two ck flops in the selector, then the switch), and
  toggles are dropped while oen is low. OUT edges are only produced while oen is high.

## Logic
`urbel_ctrl` is Verilated with `--public-flat-rw`, so every flop is the RTL's own. clk_ref follows
the REF edges, fb follows the divider, and register writes go through `addr`, `wdata` and `we`
at a REF rising edge, one write a cycle. After reset is released we wait four REF cycles before
the first write, since the REF domain leaves reset through two flops. The model reads the
modulator's input word (`word` in `urbel_fbdom`) only for the dither-off MTIE run described
below.

## Parameters
The parameter file has one `key = values` a line, with `#` comments. The reader fails with exit
code 2 on a missing key, a line it cannot parse, a non-finite or garbled number, a table of the
wrong length, a grid that is not ascending or a key given twice. Keys it does not use are listed
on stderr. `--params` may be given more than once (block fits and noise fits). A key that two
files share must have the same value in both.

| keys | use |
|---|---|
| `fref`, `vdd`, `temp`, `corner` | reference frequency, and the corner the fits were made at |
| `ring.vctrl`, `ring.f.b0` .. `ring.f.b7` | tuning tables (a band without a table fails where it is used, so the agree and jitter benches fit only their preset bands) |
| `ring.pole_hz` | control-path pole, fitted from a 10 mV vctrl step in band 4 near 0.8 V and applied to every band |
| `ring.tc` (optional) | relative frequency change per kelvin at fixed vctrl, for the drift run |
| `cp.iup`, `cp.idn`, `cp.vgrid`, `cp.iup_v`, `cp.idn_v`, `cp.leak`, `cp.hold_v`, `cp.clamp_v` | pump |
| `lf.r1`, `lf.c1`, `lf.c2` | filter |
| `pfd.reset_s`, `pfd.delay_s`, `mmd.delay_s`, `mmd.p` | delays and divider latency |
| `out.delay_s` (optional) | output stage delay; a run that asks for OUT edges without it fails |
| `noise.f`, `noise.op`, `noise.ring.<source>`, `noise.cp`, `noise.r1` | jitter estimate |

The ring's df/dib is printed by the vco bench and not fitted here, because the noise fits
already give the bias block's share as a ring source.

## Runs and figures
Every run is bounded by a count of REF cycles. The `figures` scenario makes these runs:

| figure | run |
|---|---|
| `hop_settle_us` | hop set with spread and DSSC off: 380 to 700 MHz and back, a ladder of 8 % steps from 380 to 700 MHz, the integer carriers 400, 600 and 700 MHz, the carrier itself and the fractional carrier of the jitter figure, 4000 REF cycles a hop. Time from the CARRIER write until a sliding 5 us least-squares window over every ring edge is within 10 ppm of the new carrier and stays there to the end of the hop. Worst hop. The run fails if fewer than 3 hops change band. |
| `hop_lock_us` | same hops, time from the write until lock rises for the last time and stays high |
| `bandwidth_mhz`, `bandwidth_min_mhz`, `bandwidth_max_mhz`, `phase_margin_deg` | linear loop at the end of every hop, with the band and trim the logic chose and Kvco at the C1 voltage. The bandwidth figure is the one farther from 2 MHz, and the margin is the least. |
| `mtie_ns` | spread and DSSC on at `--carrier`, `--spread` and `--fmod`. After lock and oen and 1500 more REF cycles, the TIE of every OUT edge against the ideal carrier is taken over five triangle periods, and MTIE is its peak-to-peak value. |
| `mtie_nolag_ns` | the same with LAGK written to 0 |
| `mtie_nodither_ns` | the same with the divider counting the modulator's exact input word instead of its integer output (the MASH wander removed from the ring) |
| `peak_drop_db` | the MTIE record's OUT edges against a run with spread and DSSC off at the same carrier, 100 kHz Gaussian RBW, both searched from f_c (1 - d) to f_c (1 + 2d), average detector |
| `peak_drop_peak_db` | the same records read by the peak detector; printed, not judged |
| `drift_unlocks` | spread on, locked with the ring tables scaled to -40 C by `ring.tc`, then the scale ramped to 125 C over 1 ms. The figure counts the falls of the lock flag. |

A part of the run that cannot finish gives no figure. The spread runs stop when no swallow is
seen in the record, and the drift figure needs `ring.tc`.
The model then says why on stderr, makes the other figures and exits with code 3, so the row
fails rather than reading 0.

The scenario `jitter` makes the jitter figures from the noise keys. It locks at each carrier
below with spread off and reads the linear loop there, with the band and trim of that lock and
Kvco at the C1 voltage. Without `--codes` the logic calibrates and locks from reset, 4000 REF
cycles, as the hop run reaches the same carriers. With `--codes HZ:BAND:TRIM`, given once for
every carrier, the loop settles on those fixed codes for 5000 REF cycles from the voltage at which
the band's table gives the carrier. The fractional carrier then settles at the integer ratio below it
(N = 12 at 621 MHz), from a reference of carrier / N, since the C1 voltage follows the ring's
frequency. It lands within 0.5 mV of the
dithered lock's C1 voltage, which itself wanders by about as much, and `jitter_frac_ps` moves by
less than 0.1 %. The run fails without the noise keys or without codes for a carrier.

| figure | run |
|---|---|
| `jitter_int_ps` and its parts | each integer carrier 400, 600 and 700 MHz. Each is printed as `jitter_int_400mhz_ps` and so on, the figure is the worst of the three, `jitter_int_carrier_mhz` names it, and the parts are that carrier's. |
| `jitter_frac_ps` and its parts | 1.035 times the carrier (N = 12.42 at 600 MHz), MASH noise included |

The scenario `mtie` makes the three MTIE figures alone, for the R4 run with `--p-offset -1`,
`0` and `1`. The scenario `agree` writes the agree stimulus (integer mode, N = 12, 600 MHz): it
first calibrates and locks through the logic, then presets that band, trim, vctrl and C1 voltage
on fixed codes, puts the first REF edge 1.0 ns after the first fb edge (`--ref-start`), steps
the reference phase and frequency as `--phase-at`, `--phase-step`, `--freq-at` and `--freq-step`
give them, runs to `--end`, and writes `ref_edges.txt`, `fb_edges.txt` and `preset.txt` (the
codes and voltages for the transistor deck) to `--out`. The agree bench takes these from the
agree deck (+1.0 ns at 0.6 us, +0.1 % at 1.2 us, 2.4 us).

The scenario `sweep` writes the record of MTIE and peak drop against carrier (380, 450, 600 and
700 MHz at 7 %, 50 kHz, DSSC on, each with its floor T_c + 1.4 ns) and of integer-mode jitter at
400, 600 and 700 MHz, each from its own integer-mode lock, as Markdown on stdout. `make sweep`
runs it with `model/params_tt.txt` into `doc/sweep.md`.

The scenario `logic` is the self-checking logic bench around the model. It prints each failed
check on stderr as `FAIL ...` and the count as `failures`. Its checks are:

| case | checks |
|---|---|
| carrier sweep 380 to 700 MHz in 2 MHz steps, depth 7 % | a bias settle of at least 12.5 us, no cal_fail, lock within 60 us of the end of the bias settle, the chosen band reaches the carrier and 1.07 times it inside the hold taps' window, C1 voltage inside the window |
| ring at 0.3 of its table (no band fits) | cal_fail within 50 us, no lock |
| ring stopped (fb absent) | cal_fail within 50 us, no lock |
| ring at 4 times its table (fb four times too fast) | cal_fail within 50 us, no lock |
| writes of 379 MHz, 701 MHz, depth 7.01 % and tri_half 0 | cfg_err each time, CARRIER and SPREAD keep their old values, a good write clears cfg_err |
| vctrl and C1 set to vdd in lock | lock falls and comes back within 60 us, frequency within 10 ppm after it |
| spread stopped at a triangle peak | MTIE of three periods at most 4.2 ns, no loss of lock |
| depth 2 % to 7 % a third of the way into a period | the same, and the C1 voltage inside the window |
| spread turned on after a search without it | the same, and swallows seen |
| hop to a carrier 1.2 times lower with spread and DSSC on | lock again within 60 us of the write, and swallows again after it |

The spread cases run at the fractional carrier (1.035 times `--carrier`).

## Measures
The measures (`model/measure.cpp`) take edge times in seconds and refuse empty, too short,
unsorted or non-finite input with an exception.

- **TIE and MTIE.** TIE of edge k is its time less t0 + k / f_c. MTIE is the largest
  peak-to-peak TIE over any window of consecutive edges, found with monotone queues.
- **Spectrum.** The fundamental is taken from the rising edges themselves,
  X(f) = sum of w(t_k) exp(-j 2 pi f t_k), as the fundamental of a pulse train, so a missing edge
  costs its line 1/m of a train of m. Power is |X|^2 / (f W)^2, with W the integral of the
  window, so a clean carrier reads 1. The window is a Gaussian of -3 dB width equal to the RBW,
  truncated at +-4 sigma, and it steps along the record a 32nd of its length at a time. The
  average detector averages power over window positions and the peak detector keeps the
  largest. The sum runs exactly: each edge's offset from a uniform grid enters as 16 terms of a
  Taylor series, each summed onto the grid and transformed, so no frequency aliases.
- **Peak drop.** The spread and unspread records are searched over f_c (1 - d) to f_c (1 + 2d),
  because a DSSC output carries its energy at the ring's instantaneous frequency, up to
  f_c (1 + d). The row is judged on the average detector, which 10 log(df/F) describes. The peak
  detector reads about 17 dB for any triangle at 7 %, 50 kHz and 100 kHz RBW, because the two
  sweeps at each turn add, and it is printed beside the row's figure.
- **Integrated jitter, frequency error and settling** as described under the figures.

`make unit` builds and runs `model/tests/test_measure.cpp`, which ends with `N passed, M failed`.
Its known answers: a centre-spread triangle gives MTIE = A/(8F) = 175 ns and, with RBW below F,
lines at the Fourier series of one period (mean 10 log(df/F) = 29.2 dB down at 600 MHz); a train
at f_r missing every m-th edge has its f_r line at (m - 1)/m in amplitude; a record whose highest
line lies at the top of the spread (the ring at 15/14 f_c, every 15th edge swallowed) is found
there; a linear chirp read by the peak detector gives 10 log(2 pi sigma^2 k), 22.7 dB at 4.2 MHz/us;
the ideal 7 % up-spread at 100 kHz RBW reads 22.9 dB (average) and about 17 dB (peak). A factor
of 2 in carrier or sweep rate, swapped edges or arguments, a spread of the other sign, a depth
given in percent, and missing, non-finite or garbled input must each show or fail.

## Linear loop and jitter
The open-loop gain at the operating point is

    G(s) = Icp Kvco Z(s) / (N s) * exp(-s / (2 fref)),   Z(s) = (1 + s R1 C1) / (s Ct (1 + s R1 C1 C2 / Ct))

with Icp the mean of the up and down currents at the trim and C1 voltage, and Kvco the slope of
the ring table there. The exponential is the T_ref/2 sampling delay. Bandwidth is the frequency
of unity gain and the margin is `180 + arg G` there.

The output phase noise is the sum of independent sources, each through its own transfer:

| source | transfer to the ring's phase |
|---|---|
| `noise.ring.<source>` (free-running L(f), scaled by 20 log of carrier over `noise.op` frequency) | 1 / (1 + G) |
| `noise.cp` (A^2/Hz) | Z 2 pi Kvco / (s (1 + G)) |
| `noise.r1` (V^2/Hz, in series with R1) | Z_C2 / (R1 + Z_C1 + Z_C2) * 2 pi Kvco / (s (1 + G)) |
| MASH 1-1-1, fractional only | S = (2 pi)^2 (2 sin(pi f / fref))^4 / (6 fref), through G / (1 + G) |

Each source is integrated from 10 kHz to 25 MHz on a 600-point log grid by the shared jitter
integral (both sidebands), and the parts are summed in power. The reference is taken as
noiseless, so the figures hold the loop's own noise alone. The source tables are the noise fits'
estimates from the ring's impulse sensitivity and `.noise`, so the jitter figures are estimates
too.

## What is not modelled
- Device noise in the time-domain runs. MTIE, hops and the spectrum are noiseless apart from the
  MASH.
- Temperature tables for the ring. The drift run scales one table by `ring.tc`, and the fits do
  not write that key yet.
- The hold buffer's resistance (2 kOhm), the selector's swallow latency (three ck edges) and the
  fb pulse width (two ring cycles) are our estimates, not fits. The fb edge to dn delay is taken
  equal to `pfd.delay_s`.
- The divider's speed limit. It counts every ring edge at any frequency, so an overspeed latch
  after a loss of lock cannot show in the model.
- Ripple on the bias and supply, and the ring's duty cycle.

## Build and tests
`make -C model` Verilates `rtl/*.sv` into `build/model/vobj` and builds `build/model/urbel_model`.
`make -C model test` runs `build/model/test_model`, which ends with `N passed, M failed`. Its
cases are:
- the filter against the analytic constant-current step, its charge balance, and the hold
  network against a fine RK4 integration,
- a free-running ring in hold at every tap and three bands against its table, and a table scaled
  by 2,
- the divider counting a new word exactly p fb edges after it is set, for three values of p,
- one req toggle removing exactly one OUT edge, the third ring edge after it, and none while oen
  is low,
- the reference's phase and frequency steps of the agree stimulus,
- a closed loop on fixed codes against the linear loop's step response (the worst difference
  stays below 0.1 of the step, and a 30 % gain error gives 0.2), overshoot, zero frequency error
  after a 0.1 % frequency step, and the linear loop's gain and margin against the hand formula,
- the noise budget's high-pass shape, and its refusal without noise keys,
- the parameter reader's failures (missing key, no `=`, NaN, Inf, garbled and overflowing
  numbers, duplicate key, short tables, unsorted grid, fractional latency, partial noise group,
  missing file, a second file that gives a shared key another value).
The tests use `tests/cases/model_params.txt`, a hand-written input of round numbers near the
plan that is fitted to no bench, and two small second files beside it.
