# urbel

urbel is a 380 to 700 MHz spread-spectrum clock generator IP for an automotive system-on-chip
clock spine, on SKY130 at 1.8 V ± 5 %, −40 to 125 °C. A fractional-N charge-pump PLL from a
50 MHz reference spreads its ring upward by a 50 kHz triangle of up to 7 %. The output stage
swallows one edge whenever the accumulated time interval error (TIE) against the unmodulated
carrier reaches one carrier period, so the spectrum is spread while TIE stays bounded
(discontinuous spread-spectrum modulation, after "A Spread Spectrum Clock Generator Using
Discontinuous Modulation Technique for Reduction of Time Interval Errors", Piao, Wee, Song and
Kim, sections 2.1 to 2.3).

```
REF 50M -> pfd -> cp -> lf -> vctrl -> ring + band bank --ck 380-749M--+--> div2 --ck2--> sel --> spine --> OUT (1 pF)
            ^                                                          |           ck ---> ^  ^
            |                                                          v                   |  req (toggle), oen
            +------------------ fb <----------------- mmd (4..31) <----+                   |
                                                        ^ ndiv[4:0]                        |
             bias -> ib_cp, ib_ring       logic (SystemVerilog), fb domain: MASH 1-1-1, TIE accumulator
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one a file in
`spice/` (`bias`, `pfd`, `cp`, `lf`, `ring`, `mmd`, `div2`, `sel`, `spine`), wired by
`spice/urbel_core.sp`. The logic is synthesisable SystemVerilog in `rtl/`. `urbel_ctrl` holds the
register block, the start-up sequencer with band search, pump trim, lock and loss-of-lock
detection and the watchdog (REF domain), and the fb-domain modulator `urbel_fbdom` (triangle,
MASH 1-1-1, TIE accumulator). In the transistor decks the fb-domain logic runs in Icarus through
ngspice's d_cosim and drives the blocks through kit standard-cell buffers. The loop model in
`model/` is an event-driven C++ simulator around the Verilated `urbel_ctrl`, whose ring, pump,
filter, pfd, divider and output-stage parameters are fitted to transistor runs at each corner.
Its equations are in `doc/model.md`, the registers in `doc/registers.md`.

## Results

Figures from the project's own runs. The ring is drawn (`layout/ring.tcl`, `make layout`, DRC and
LVS clean in `signoff run signoff/ring.toml`), and every bench simulates its capacitance-only
extraction with each device's fingers merged (`make ring-netlist`); the other blocks are
transistor schematics with estimated wire loads. "drawn ring" marks such a figure, and "model"
the loop model with its parameters fitted to those netlists at the same corner. Jitter is an estimate from the ring's impulse sensitivity (charge kicks in one transient)
and `.noise` at the cycle's bias points, passed through the model's closed loop; ngspice's
devices are silent in transient.

| figure | tt | slow | fast | limit | view and run |
|---|---|---|---|---|---|
| worst hop, to 10 ppm | 42.3 us | 49.3 us | 33.9 us | 60 us | model on the drawn ring, model bench in the fresh-clone run of `.ci/run` of commit 4d04a53 (`signoff run`) |
| worst hop, to the lock flag | 44.4 us | 48.4 us | 36.7 us | 60 us | same |
| MTIE, 600 MHz, 7 %, 50 kHz, DSSC on | 3.38 ns | 3.49 ns | 3.40 ns | 4.2 ns | same |
| MTIE with the divider's latency p - 1 / p + 1 | 3.70 / 4.71 ns | 3.52 / 4.77 ns | 3.75 / 4.65 ns | (R4) | same |
| MTIE without the lag term / without dither | 3.46 / 3.19 ns | 3.51 / 3.39 ns | 3.53 / 3.20 ns | (R5) | same |
| peak drop at 100 kHz RBW, average detector | 23.5 dB | 23.4 dB | 23.5 dB | 20 dB | same |
| peak drop, peak detector (printed, not judged) | 16.5 dB | 16.4 dB | 16.9 dB |  | same |
| loop bandwidth, least / greatest band after trim | 1.98 / 2.53 MHz | 1.98 / 2.81 MHz | 2.06 / 2.47 MHz | 1.5 to 2.5 MHz (stretch) | same |
| phase margin (worst band after trim, ring pole counted) | 52.5 deg | 46.0 deg | 54.1 deg | 55 deg (stretch) | same |
| losses of lock, ring drifting -40 to 125 C in 1 ms | 0 | 0 | 0 | 0 (stretch) | same |
| integrated jitter, integer mode, 10 kHz to 25 MHz, worst of 400, 600 and 700 MHz | 6.40 ps (400 MHz) | 11.29 ps (400 MHz) | 7.49 ps (400 MHz) | 12 ps | model on the drawn ring, estimate, jitter bench, same run |
| of which the ring's starving reference / stages / mirrors / V-to-I | 3.6 / 2.7 / 3.0 / 2.2 ps | 4.5 / 8.7 / 4.0 / 3.2 ps | 4.9 / 2.9 / 3.6 / 2.6 ps |  | same |
| of which the pump / R1 / bias block | 1.4 / 2.2 / 0.4 ps | 1.3 / 2.0 / 0.5 ps | 1.1 / 1.7 / 0.5 ps |  | same |
| integrated jitter, fractional mode | 91.3 ps | 62.9 ps | 107.6 ps | 40 ps (stretch) | same |
| reference spur, integer mode after trim, worst of 400, 600 and 700 MHz | -66.3 dBc (700 MHz) | -70.2 dBc (700 MHz) | -67.8 dBc (700 MHz) | -35 dBc | drawn ring, pump bench (its own Kvco, pfd, cp and lf locked at zero drift), one `signoff sim` run a corner, not a CI run |
| pump up/down mismatch over 0.35 to 1.2 V, trims in use | 0.27 % | 1.38 % | 0.10 % | 5 % (plan) | same |
| lowest band at 0.45 V / highest band at 1.15 V | 223.6 / 1058.1 MHz | 176.4 / 830.5 MHz | 290.5 / 1340.1 MHz | 380 / 749 MHz | drawn ring, vco bench (bias block, real ck loads), same run |
| least overlap of adjacent bands | 23.8 % | 14.5 % | 37.9 % | 8 % | same |
| gain max/min within a band | 2.80 | 2.85 | 2.26 | 1.5 (plan) | same |
| supply push at 50 MHz / vctrl-to-frequency pole | 261 MHz/V / 44.2 MHz | 275 MHz/V / 35.3 MHz | 238 MHz/V / 62.0 MHz | 100 MHz/V / 50 MHz at slow (plan) | same |
| ring power near 700 MHz | 5.13 mW (697 MHz) | 2.89 mW (708 MHz) | 6.78 mW (671 MHz) | 3.8 mW (plan) | same |
| ck duty error (worst point) | 5.3 % | 3.5 % | 6.5 % | 4 % (plan) | same |
| creep from 0.2 to 0.7 us after a change from code 0 to 7 | 10.8 ppm | 41.6 ppm | 1.8 ppm |  | same |
| drawn ring alone, code 7 at 1.15 V, ib from a resistor | 1023.3 MHz | 807.9 MHz | 1280.4 MHz | 749 MHz | drawn ring, ring_osc bench, `signoff run signoff/ring.toml` in the same CI run (DRC and LVS clean, 29,386 um²) |
| loop: frequency error, least squares over the last 2 us | 53.6 ppm | | | 100 ppm | drawn ring, loop bench at tt, same run (3.2 us, 600 MHz carrier at +3.5 %, swallows on) |
| loop: largest REF-to-fb edge error, last 1 us / TIE p-p at OUT, last 2 us | 2.63 / 2.35 ns | | | 5 / 4.2 ns | same |
| loop: edges swallowed / swallows less requests, last 2 us | 42 / 0 | | | at least 10 / 0 | same |
| integer-mode lock: frequency error / phase window, last 1 us | 77.9 ppm / 0.090 ns | 88.6 ppm / 0.085 ns | 74.8 ppm / 0.081 ns | 100 ppm / 1 ns | drawn ring, agree bench, same run (2.4 us, N = 12, phase step at 0.6 us, +0.1 % reference step at 1.2 us, started from the analog blocks' operating point on preset codes) |
| model against transistors: phase step / frequency step | 2.1 / 10.7 % | 12.8 / 7.4 % | 3.9 / 8.9 % | 20 % | model and drawn ring, same runs (worst of peak, time to peak and settling) |
| power, whole loop locked at 700 MHz, spine into 1 pF, into the cell's pin | 7.23 mW | | | 14 mW | drawn ring, power bench at tt, one `signoff sim` run (not CI; band 6, 0.58 V, through 1 nH and 0.5 Ohm) |
| of which ring / spine / cp / sel / mmd / bias / div2 / pfd | 3.75 / 2.94 / 0.16 / 0.14 / 0.11 / 0.08 / 0.03 / 0.02 mW | | | | same |
| 50 MHz ripple on vdd at the cell / the supply spur it makes (printed, not judged) | 0.022 mV / -83.0 dBc | | | | same, with the ring's push (326 MHz/V on band 6) from a run beside it |
| output stage: least high or low time at OUT over 749 and 405 MHz and both duty extremes, 10 mismatch samples / swallows less toggles | 41.71 % / 0 | 42.65 % / 0 | 41.45 % / 0 | 40 % / 0 | schematic of div2, sel and spine with estimated wire loads, out bench, one `signoff sim` run a corner (not CI) |
| routed logic: violations / worst setup / worst hold, slow and fast Liberty with 5 % derate, recovery and removal included | 0 / +1.49 / +0.09 ns (one run, no process corner) | | | 0 / 0 / 0 ns | routed and extracted logic, pnr bench by `signoff sim` on the tree that added it |

The jitter row is met at every corner on the drawn ring, with 5.9 % margin at slow against the
10 % aimed at, since the stages stand over their share (pending `jitter-budget`). At fast the
bench's preset codes did not hold on the drawn ring in that run, so it fitted every band and let
the logic calibrate; its codes at fast are now the ones that calibration chose. The phase-noise
plot by source is `doc/plots/phase_noise_tt.png`
(estimate, tt, on the model's loop with its sampling delay). `make sweep` records MTIE, peak drop
and jitter against carrier at tt in `doc/sweep.md`; at 380 MHz MTIE reads 4.26 ns, above the
4.2 ns that the row sets at 600 MHz.

The lock transient `doc/plots/lock_transient_tt.png` is of a `make loop CORNER=tt` run of the
loop bench's deck before the ring was drawn (schematic with estimated loads, 9.58 ppm, 2.63 ns, TIE 2.33 ns, 42 swallows, none
miscounted). The run starts 18.0 ns from lock and vctrl overshoots to 1.23 V. The phase error
settles within about 0.5 us, and the filter zero's slow tail reaches the frequency window's noise
near 1.3 us (block notes, loop bench).

The pump keeps its first, one-stage replica amplifier. A folded cascode cut its up/down mismatch at
fast-hot and 0.35 V from 9.4 to 0.03 %, but in the closed loop at fast it left the phase error
wandering after the agree bench's frequency step (31.7 % against 20 %, where the first amplifier
reads 7.3 %), so that repair of the design review's M4 stays open (pending `crossings`,
`doc/failures.md`).

The whole loop has no operating point at the fast corner (gmin and source stepping fail), so the
agree bench starts every corner's transistor run from initial conditions: the analog blocks'
operating point found without the dividers, with the filter held at the model's preset, and the
dividers, output stage and spine from zero at full supply. It runs on preset band and trim codes
(the codes the logic's calibration chose in the model with every band fitted at that corner),
so it fits only that band's tuning table. The step comparisons run the model on the transistor
run's REF grid.

The vco bench starts each point from the operating point and counts ck from its 4th to its 12th
rising edge, so it reads a band about 0.5 % above the settled fits that the model uses. Its band
rows keep wide margins, and the bench is left as it is.

The jitter rows have a bench of their own (`benches/jitter_bench.py`). It fits the tuning tables
of its carriers' bands on preset codes (the codes that the logic's calibration chose in the model
bench at that corner, checked against the fitted table, with a fallback to every band and the
logic's own calibration), the pole, pump, filter, pfd and divider, then the noise fits, then the
model's jitter scenario, which locks at 400, 600 and 700 MHz and at the fractional carrier without
the hops. The model bench no longer runs the noise fits, so the model fault's rerun is shorter.

The power row has a bench of its own (`benches/power_bench.py`), at tt alone like its row. It runs
the whole transistor loop locked at 700 MHz in integer mode, started as the agree bench starts,
with every block on a sensed supply branch of its own behind the package's 1 nH and 0.5 Ohm.
Beside it a short run of the ring alone measures the push that turns the 50 MHz ripple into a
spur. One run took 6.3 r of CPU and 5.7 r of wall on a shared machine (r = 58 s), a second
7.3 to 8.8 r of CPU while r moved from 45 to 38 s.

The reference spur has the pump bench (`benches/pump_bench.py`). At each integer carrier on its
preset codes it measures the drawn ring's Kvco and lock voltage, locks pfd, cp and lf at the
static phase offset where vctrl does not drift, and reads the 50 MHz component of vctrl's ripple
(block notes, Pump bench).

Simulation cost: the core has 655 MOSFET instances (691 with the logic's six output buffers); the
mmd stays at 248 against its 200, and the whole core at 655 against the plan's 650. CI's cost is
counted in r, the CPU time that ngspice reports for the fixed speed deck `benches/speed.sp`
(`make speed`, run alone before `signoff run`). CI prints r, each run's wall and CPU time in
seconds and in r, the totals against the budgets, and every time-out under 2 min for each r of its
bench's wall (`tools/bench_times.py`). In the fresh-clone run of `.ci/run` of commit 4d04a53 on
this 8-core machine r was 27.0 s and CI took 54.3 min: 705 r of CPU over 18 bench runs against
the 330 r set for this stage, 121 r of wall against 60, and the longest run, jitter at fast,
61.1 r of wall against 40 (`signoff run` of the design 3,079 s, of the ring 36 s). The drawn
ring costs more than the schematic did: the plate pull-ups' kit resistor model, the extracted
capacitors and the vco bench's creep run, and at fast the jitter bench fitted every band and ran
its noise fits twice, since its preset codes did not hold. The last of those runs shared the
machine with two schematic vco runs and `make crossings`. The budgets are not met (pending
`ci-time`). The fits run two ngspice at a time inside a bench, and no
bench runs at a lower priority than another.

`make crossings` runs each block's shortest bench at four corners beyond sign-off (slow-cold,
fast-hot, and passives against transistors). Its record on the drawn ring (`doc/crossings.md`,
tree of commit 4d04a53) has five misses: the bands overlap by 5.3 % at slow-cold and 4.3 % with
slow transistors and low passives (pending `ring-overlap-crossings`), and the pump's M4 mismatch
at fast-hot (pending `crossings`).

The logic is placed and routed by the stock OpenROAD flow (`make pnr`, the pnr bench) and timed
on its extracted wires at the standard cells' slow and fast corners, one at a time. Its worst
setup is fb at slow (+1.49 ns, against +2.29 ns mapped without wires), and its worst hold the
reset release's removal at fast (+0.09 ns). The bench took 823 s of wall and 1,460 CPU-s, 30.5 r
and 54 r at r = 27.0 s, most of it in detailed routing (block notes, design failures).

Everything else in the specification (the datasheet) is not built yet and stands in
`signoff/pending` with its reason, as do the plan's figures that are not met yet. Four faults
run in CI: `fault-logic` drops the MASH's third stage (the logic bench must fail),
`fault-circuit-model` draws the pump's reference diode with 40 units instead of 10 (the model
bench's mtie must fail), `fault-circuit` wires oen straight to the selector's output mux in place
of its synchronised copy (the output-stage bench's swallow_pulse must fail; 19.15 / 7.39 /
22.31 % at tt / slow / fast over 10 samples in one `signoff sim` run a corner, not CI), and
`fault-layout` leaves out the vias of the bank switches' gates in the ring's layout (LVS must
fail).

## Set-up

Tests, as CI runs them (build from source, the project's own tests, `make logic`, the speed deck,
`signoff run` on each configuration in `signoff/` with the bench times in r, and the list of what
is not met or not built yet):

    make test

Other targets:

    make loop CORNER=tt      whole transistor loop at one corner, lock transient in doc/plots/
    make model ARGS='--carrier 600e6 --spread 7 --fmod 50e3 --dssc on'
                             block fits at tt, then the loop model
    make model-params        the fits at tt written to model/params_tt.txt (the logic bench's)
    make logic               the logic mapped as the flow maps it, OpenSTA at ss_100C_1v60
    make pnr                 the logic through the OpenROAD flow into build/pnr, routed slack and violations (15 min)
    make logic-bench         the logic bench as signoff runs it
    make crossings           block benches at four corners beyond sign-off (60 min)
    make sweep               MTIE, peak drop and jitter against carrier at tt (model), into doc/sweep.md
    make layout              the ring drawn in Magic, its DRC count and Magic's extraction (C only)
    make ring-netlist        signoff's extraction of the drawn ring with its fingers merged, as benches use it
    make layout-plot         doc/plots/ring_layout.png, by KLayout's Python
    make speed               the fixed speed deck alone; r, the unit of CI's cost, is its CPU time

The project needs `signoff`, the machine's sign-off command (`signoff help`), besides ngspice,
Icarus Verilog, Verilator, Yosys, OpenSTA, OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME`,
Magic, Netgen, KLayout, g++ (C++17), and Python 3 with numpy, matplotlib and
pytest. Only the last line of `signoff run`, `SIGNOFF PASS`, is signed off; `SIGNOFF OPEN` means
that all that failed is on the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | the nine leaf blocks and `urbel_core.sp` |
| `rtl/` | the logic: `urbel_ctrl` and its REF-domain blocks, `urbel_fbdom` and its fb-domain blocks |
| `model/` | the loop model (C++17 around the Verilated `urbel_ctrl`), its measures and tests, `params_tt.txt` (generated) |
| `logic/` | the mapping and timing scripts of `make logic`; the flow's configuration, SDC and scripts of `make pnr` |
| `layout/` | the Magic Tcl of the drawn ring (`ring.tcl`) |
| `tools/` | `bench_times.py`, which prints r, each bench run's wall and CPU time in seconds and in r, and the totals against the budgets in CI; `merge_fingers.py`, which merges the extracted ring's fingers; `plot_layout.py`; `pnr_figures.py`, which reads the routed logic's timing reports |
| `benches/` | ngspice decks (`loop`, `agree`, `power`, `push`, `vco`, `ring_osc`, `mmd`, `speed`, `fit/`, `noise/`, `pump/`), the model, agree, jitter, pump, power, logic and pnr bench commands, the fits, `loop_behav.sp` (bring-up) |
| `benches/out_bench.py`, `benches/out/` | the output-stage bench: div2, sel and spine into 1 pF at 749 and 405 MHz with ck at both duty extremes, oen and request phase sweeps, least pulse and swallow count |
| `meas/` | measurement code of the transistor benches (edges, frequency error, phase window, TIE, swallows, step response, mean power, supply tone, push and spur, the pump's ripple and the spur it makes, high and low times and enable delays at OUT) |
| `tests/` | tests of the measurement code, fits and spectrum checks (pytest), the logic's Icarus benches, faults, cases |
| `signoff/` | `urbel.toml` (the design) and `ring.toml` (the drawn ring alone), the locked limits, `pending` |
| `doc/` | review table, block notes, registers, model, design failures, bring-up, plots |
