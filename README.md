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
wire loads (nothing is drawn yet), "model" the loop model with its parameters fitted to those
schematics at the same corner. No figure comes from an extracted layout. Jitter is an estimate
from the ring's impulse sensitivity (charge kicks in one transient) and `.noise` at the cycle's
bias points, passed through the model's closed loop; ngspice's devices are silent in transient.

| figure | tt | slow | fast | limit | view and run |
|---|---|---|---|---|---|
| worst hop, to 10 ppm | 41.3 us | 45.6 us | 33.5 us | 60 us | model, model bench in a fresh-clone run of `.ci/run` (`signoff run`) |
| worst hop, to the lock flag | 40.5 us | 44.6 us | 32.8 us | 60 us | same |
| MTIE, 600 MHz, 7 %, 50 kHz, DSSC on | 3.42 ns | 3.52 ns | 3.37 ns | 4.2 ns | same |
| MTIE with the divider's latency p - 1 / p + 1 | 3.59 / 4.67 ns | 3.51 / 4.76 ns | 3.68 / 4.60 ns | (R4) | same |
| MTIE without the lag term / without dither | 3.42 / 3.20 ns | 3.50 / 3.35 ns | 3.36 / 3.19 ns | (R5) | same |
| peak drop at 100 kHz RBW | 23.6 dB | 23.5 dB | 23.6 dB | 20 dB | same |
| integrated jitter, integer mode, 10 kHz to 25 MHz | 40.3 ps | 35.8 ps | 42.1 ps | 12 ps (not met) | model, estimate |
| of which the ring's starving reference | 35.4 ps | 29.0 ps | 38.9 ps | | same |
| integrated jitter, fractional mode | 91.8 ps | 80.3 ps | 108.4 ps | 40 ps (stretch) | same |
| loop bandwidth, least / greatest band after trim | 1.87 / 2.17 MHz | 1.72 / 2.22 MHz | 1.94 / 2.20 MHz | 1.5 to 2.5 MHz (stretch) | same |
| phase margin (worst band after trim) | 57.9 deg | 56.1 deg | 57.4 deg | 55 deg (stretch) | same |
| losses of lock, ring drifting -40 to 125 C in 1 ms | 0 | 0 | 0 | 0 (stretch) | same |
| lowest band at 0.45 V / highest band at 1.15 V | 257.8 / 1163.5 MHz | 180.6 / 955.5 MHz | 362.9 / 1399.0 MHz | 380 / 749 MHz | schematic, vco bench (bias block, real ck loads), same run |
| least overlap of adjacent bands | 30.3 % | 27.3 % | 34.2 % | 8 % | same |
| loop: frequency error, least squares over the last 2 us | 11.7 ppm | | | 100 ppm | schematic, loop bench at tt, same run (3.2 us, 600 MHz carrier at +3.5 %, swallows on) |
| loop: largest REF-to-fb edge error, last 1 us / TIE p-p at OUT, last 2 us | 2.65 / 2.34 ns | | | 5 / 4.2 ns | same |
| loop: edges swallowed / swallows less requests, last 2 us | 42 / 0 | | | at least 10 / 0 | same |
| integer-mode lock: frequency error / phase window, last 1 us | 76.2 ppm / 0.081 ns | 87.3 ppm / 0.080 ns | 68.0 ppm / 0.091 ns | 100 ppm / 1 ns | schematic, agree bench, same run (2.4 us, N = 12, phase step at 0.6 us, +0.1 % reference step at 1.2 us, started from the analog blocks' operating point) |
| model against transistors: phase step / frequency step | 3.5 / 7.8 % | 2.1 / 4.4 % | 6.5 / 16.6 % | 20 % | model and schematic, same runs (worst of peak, time to peak and settling) |
| logic bench failures / unknown outputs after reset | 0 / 0 | | | 0 / 0 | Icarus benches, noise-shaping checks and the model's closed-loop cases (`benches/logic_bench.sh`), same run |
| fb / REF setup slack at ss_100C_1v60, 5 % derate | +2.35 / +8.08 ns | | | 0 | `make logic`: the logic mapped with Yosys's own adders, OpenSTA, no wires |

The jitter misses its limit by more than three times, as the review of the first loop predicted:
the ring's starving reference (w 8, l 0.25) carries most of it, and its rework comes with the
ring's layout. The phase-noise plot by source is `doc/plots/phase_noise_tt.png` (estimate, tt).

The whole loop has no operating point at the fast corner (gmin and source stepping fail), so the
agree bench starts every corner's transistor run from initial conditions: the analog blocks'
operating point found without the dividers, with the filter held at the model's preset, and the
dividers, output stage and spine from zero at full supply. The step comparisons run the model on
the transistor run's REF grid.

The ring's tuning windows open 20 ns after each step of the staircase (26 ns below 0.5 V). With
8 ns the slow corner's band 6 read 1.2 % high at 0.625 V, so the agree run started 3.5 % slow
and its phase step compared at 39 %. The vco bench starts each point from the operating point
and counts ck from its 4th to its 12th rising edge, so it still reads band 6 at slow about
0.5 % above the settled fit (525.0 against 522.2 MHz at 0.45 V). Its band rows keep wide
margins, and the bench is left as it is.

Simulation cost: the lean mmd (248 MOSFETs, from 331) and sel (100, from 369) take the core from
997 to 645 MOSFETs (681 with the logic's six output buffers). A 20 ns whole-loop run at tt took
15.0 ms a step with the first cut's dividers and 9.2 with the 268-MOSFET mmd, side by side on a
loaded machine. The fits run four ngspice at a time inside a bench (eight in the agree bench,
whose transistor run waits for them), and the model bench runs at nice 19.

In the fresh-clone CI run (39.0 min in all, 8 cores, within the 45 min budget but not the 30 min
aim) the benches took: agree 24.1 min (fast), 15.9 (slow), 19.0 (tt); loop 21.1 min; model 20.4,
19.2 and 19.5 min (at nice 19); vco 8.8, 4.7 and 5.1 min; logic 1.1 min; the two faults 8.8 min
after the benches. signoff starts eight bench runs at a time, and the agree bench's slow and
fast runs waited about 5 min for a slot. An earlier run of the same benches took 43.6 min.

`make crossings` runs each block's shortest bench at four corners beyond sign-off (slow-cold,
fast-hot, and passives against transistors); its record is `doc/crossings.md`.

One stage of a reworked ring with its share of the band bank is drawn in Magic Tcl from the
kit's generators (`layout/ring.tcl`, `make layout`: no errors in Magic's DRC, 1363 um^2). Its
capacitance-only extraction slows a four-stage ring to 0.73 of the bare stage's frequency in
band 4 at 0.8 V and 0.61 in band 7 at 1.15 V at tt (`layout/stage_factor.py`, `doc/notes.md`).
The reworked ring itself (commit 30b5b6c) met jitter_int at every corner but its transistor loop
settled more slowly than the model at fast, and the repairs of the review of the model and
corners (commit 0a24bf9) missed the hop and agree rows at fast, so both are held back
(`doc/failures.md`, `signoff/pending`). Every figure above is from the product as it stands.

Everything else in the specification (reference spur, swallow pulse with mismatch, power, the
logic's routed rows, the drawn ring, the datasheet, and the output-stage and layout faults) is not
built yet and stands in `signoff/pending` with its reason. Two faults run in CI: `fault-logic`
drops the MASH's third stage (the logic bench must fail) and `fault-circuit-model` draws the
pump's reference diode with 40 units instead of 10 (the model bench's mtie must fail).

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
| `layout/` | the Magic Tcl of the drawn ring stage (`ring.tcl`), its schematic and its factor script |
| `benches/` | ngspice decks (`loop`, `agree`, `vco`, `mmd`, `fit/`, `noise/`), the model, agree and logic bench commands, the fits, `loop_behav.sp` (bring-up), `out_dev.sp` (the selector's design deck) |
| `meas/` | measurement code of the transistor benches (edges, frequency error, phase window, TIE, swallows, step response) |
| `tests/` | tests of the measurement code, fits and spectrum checks (pytest), the logic's Icarus benches, faults, cases |
| `signoff/` | `urbel.toml` (the configuration), the locked limits, `pending` |
| `doc/` | review table, block notes, registers, model, design failures, bring-up, plots |
