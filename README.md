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

Figures from the project's own runs. "schematic" means the transistor schematics with estimated
wire loads, "model" the loop model with its parameters fitted to those schematics at the same
corner. No figure comes from an extracted layout: one stage of a reworked ring is drawn
(`layout/ring.tcl`, `make layout`), but the product ring is still the first one. Jitter is an
estimate from the ring's impulse sensitivity (charge kicks in one transient) and `.noise` at the
cycle's bias points, passed through the model's closed loop; ngspice's devices are silent in
transient.

| figure | tt | slow | fast | limit | view and run |
|---|---|---|---|---|---|
| worst hop, to 10 ppm | 41.4 us | 46.9 us | 80.0 us | 60 us | model, model bench in a fresh-clone run of `.ci/run` (`signoff run`) |
| worst hop, to the lock flag | 40.6 us | 48.4 us | 80.0 us | 60 us | same |
| MTIE, 600 MHz, 7 %, 50 kHz, DSSC on | 3.39 ns | 3.47 ns | 3.36 ns | 4.2 ns | same |
| MTIE with the divider's latency p - 1 / p + 1 | 3.63 / 4.69 ns | 3.50 / 4.76 ns | 3.69 / 4.63 ns | (R4) | same |
| MTIE without the lag term / without dither | 3.46 / 3.21 ns | 3.50 / 3.37 ns | 3.40 / 3.19 ns | (R5) | same |
| peak drop at 100 kHz RBW, average detector | 23.5 dB | 23.4 dB | 23.5 dB | 20 dB | same |
| peak drop, peak detector (printed, not judged) | 16.6 dB | 16.5 dB | 16.8 dB | | same |
| integrated jitter, integer mode, 10 kHz to 25 MHz, worst of 400, 600 and 700 MHz | 45.3 ps (400 MHz) | 37.4 ps (600 MHz) | 43.0 ps (600 MHz) | 12 ps (not met) | model, estimate |
| of which the ring's starving reference / stages / mirrors / V-to-I | 39.9 / 16.7 / 11.7 / 6.3 ps | 30.2 / 16.8 / 11.9 / 6.5 ps | 39.7 / 12.2 / 9.7 / 5.0 ps | | same |
| integrated jitter, fractional mode | 89.1 ps | 75.3 ps | 106.0 ps | 40 ps (stretch) | same |
| loop bandwidth, least / greatest band after trim | 1.89 / 2.16 MHz | 1.94 / 2.21 MHz | 2.01 / 2.55 MHz | 1.5 to 2.5 MHz (stretch) | same |
| phase margin (worst band after trim, ring pole counted) | 55.1 deg | 51.6 deg | 54.1 deg | 55 deg (stretch) | same |
| losses of lock, ring drifting -40 to 125 C in 1 ms | 0 | 0 | 0 | 0 (stretch) | same |
| lowest band at 0.45 V / highest band at 1.15 V | 257.8 / 1163.5 MHz | 180.6 / 955.5 MHz | 362.9 / 1399.0 MHz | 380 / 749 MHz | schematic, vco bench (bias block, real ck loads), same run |
| least overlap of adjacent bands | 30.3 % | 27.3 % | 34.2 % | 8 % | same |
| supply push at 50 MHz / vctrl-to-frequency pole | 390 MHz/V / 41.4 MHz | 297 MHz/V / 28.7 MHz | 467 MHz/V / 49.7 MHz | 100 MHz/V / 50 MHz at slow (plan) | same |
| loop: frequency error, least squares over the last 2 us | 39.9 ppm | | | 100 ppm | schematic, loop bench at tt, same run (3.2 us, 600 MHz carrier at +3.5 %, swallows on) |
| loop: largest REF-to-fb edge error, last 1 us / TIE p-p at OUT, last 2 us | 2.65 / 2.33 ns | | | 5 / 4.2 ns | same |
| loop: edges swallowed / swallows less requests, last 2 us | 42 / 0 | | | at least 10 / 0 | same |
| integer-mode lock: frequency error / phase window, last 1 us | 73.4 ppm / 0.076 ns | 88.6 ppm / 0.085 ns | 63.9 ppm / 0.086 ns | 100 ppm / 1 ns | schematic, agree bench, same run (2.4 us, N = 12, phase step at 0.6 us, +0.1 % reference step at 1.2 us, started from the analog blocks' operating point on preset codes) |
| model against transistors: phase step / frequency step | 4.0 / 4.9 % | 3.4 / 4.5 % | 7.1 / 21.3 % | 20 % | model and schematic, same runs (worst of peak, time to peak and settling) |
| logic bench failures / unknown outputs after reset | 0 / 0 | | | 0 / 0 | Icarus benches, noise-shaping checks and the model's closed-loop cases (`benches/logic_bench.sh`), same run |
| fb / REF setup slack at ss_100C_1v60, 5 % derate | +2.29 / +7.27 ns | | | 0 | `make logic`: the logic mapped with Yosys's own adders, OpenSTA, no wires |

The jitter still misses its limit with the first ring, whose starving reference (w 8, l 0.25)
carries most of it. A reworked ring met it in a fresh-clone CI run (7.8 / 12.0 / 7.9 ps at
tt / slow / fast, with the band, lock, loop and model rows), but its transistor loop settled
more slowly than the model after the agree bench's frequency step at fast (31.7 % against 20 %),
so it is not the product's yet (`doc/notes.md`, ring; `doc/failures.md`). The phase-noise plot by
source is `doc/plots/phase_noise_tt.png` (estimate, tt, on the model's loop with its sampling
delay). `make sweep` records MTIE, peak drop and jitter against carrier at tt in `doc/sweep.md`;
at 380 MHz MTIE reads 4.33 ns, above the 4.2 ns that the row sets at 600 MHz.

The whole loop has no operating point at the fast corner (gmin and source stepping fail), so the
agree bench starts every corner's transistor run from initial conditions: the analog blocks'
operating point found without the dividers, with the filter held at the model's preset, and the
dividers, output stage and spine from zero at full supply. It runs on preset band and trim codes
(the codes the logic's calibration chose in the model with every band fitted at that corner),
so it fits only that band's tuning table. The step comparisons run the model on the transistor
run's REF grid.

The vco bench starts each point from the operating point and counts ck from its 4th to its 12th
rising edge, so it reads band 6 at slow about 0.5 % above the settled fits that the model uses
(525.0 against 522.2 MHz at 0.45 V). Its band rows keep wide margins, and the bench is left as
it is.

Simulation cost: the core has 659 MOSFET instances (695 with the logic's six output buffers), 14
more than before, from the selector's latches and the pump's folded cascode; the mmd stays at 248
against its 200, and the whole core at 659 against the plan's 650. In the last fresh-clone CI run (8 cores)
signoff's benches took 41.7 min before the faults: agree 1524 / 1089 / 1659 s at tt / slow /
fast, loop 1637 s, model 948 / 901 / 1124 s, vco 662 / 603 / 993 s (its supply-push and pole
runs included), logic 95 s. The model fault then reruns the model bench at three corners, so CI
takes about 55 min, over its 30 min aim (pending). The fits run two ngspice at a time inside a
bench, no bench runs at a lower priority than another, and CI prints each run's wall and CPU
time (`tools/bench_times.py`).

`make crossings` runs each block's shortest bench at four corners beyond sign-off (slow-cold,
fast-hot, and passives against transistors); its record is `doc/crossings.md`, where every
figure is met since the pump's replica amplifier became a folded cascode.

Everything else in the specification (reference spur, swallow pulse with mismatch, power, the
logic's routed rows, the whole drawn ring, the datasheet, and the output-stage and layout faults)
is not built yet and stands in `signoff/pending` with its reason, as do the plan's figures that
are not met yet. Two faults run in CI: `fault-logic` drops the MASH's third stage (the logic
bench must fail) and `fault-circuit-model` draws the pump's reference diode with 40 units
instead of 10 (the model bench's mtie must fail).

## Set-up

Tests, as CI runs them (build from source, the project's own tests, `make logic`, `signoff run`
on each configuration in `signoff/`, and the list of what is not met or not built yet):

    make test

Other targets:

    make loop CORNER=tt      whole transistor loop at one corner, lock transient in doc/plots/
    make model ARGS='--carrier 600e6 --spread 7 --fmod 50e3 --dssc on'
                             block fits at tt, then the loop model
    make model-params        the fits at tt written to model/params_tt.txt (the logic bench's)
    make logic               the logic mapped as the flow maps it, OpenSTA at ss_100C_1v60
    make logic-bench         the logic bench as signoff runs it
    make crossings           block benches at four corners beyond sign-off (26 min)
    make sweep               MTIE, peak drop and jitter against carrier at tt (model), into doc/sweep.md
    make layout              the drawn ring stage in Magic, its DRC count and its extraction (C only)

The project needs `signoff`, the machine's sign-off command (`signoff help`), besides ngspice,
Icarus Verilog, Verilator, Yosys, OpenSTA, g++ (C++17), and Python 3 with numpy, matplotlib and
pytest. Only the last line of `signoff run`, `SIGNOFF PASS`, is signed off; `SIGNOFF OPEN` means
that all that failed is on the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | the nine leaf blocks and `urbel_core.sp` |
| `rtl/` | the logic: `urbel_ctrl` and its REF-domain blocks, `urbel_fbdom` and its fb-domain blocks |
| `model/` | the loop model (C++17 around the Verilated `urbel_ctrl`), its measures and tests, `params_tt.txt` (generated) |
| `logic/` | the mapping and timing scripts of `make logic` |
| `layout/` | the Magic Tcl of the drawn ring stage (`ring.tcl`) and its factor script |
| `tools/` | `bench_times.py`, which prints each bench run's wall and CPU time in CI |
| `benches/` | ngspice decks (`loop`, `agree`, `vco`, `mmd`, `fit/`, `noise/`), the model, agree and logic bench commands, the fits, `loop_behav.sp` (bring-up), `out_dev.sp` (the selector's design deck) |
| `meas/` | measurement code of the transistor benches (edges, frequency error, phase window, TIE, swallows, step response) |
| `tests/` | tests of the measurement code, fits and spectrum checks (pytest), the logic's Icarus benches, faults, cases |
| `signoff/` | `urbel.toml` (the configuration), the locked limits, `pending` |
| `doc/` | review table, block notes, registers, model, design failures, bring-up, plots |
