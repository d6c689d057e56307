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
corner. No figure comes from an extracted layout: one stage of the ring is drawn
(`layout/ring.tcl`, `make layout`), and the ring's schematic carries that stage's extracted node
loads. Jitter is an estimate from the ring's impulse sensitivity (charge kicks in one transient)
and `.noise` at the cycle's bias points, passed through the model's closed loop; ngspice's
devices are silent in transient.

@TABLE@

The jitter row is met at every corner, but its parts stand over their shares of the budget
(pending `jitter-budget`). The phase-noise plot by source is `doc/plots/phase_noise_tt.png`
(estimate, tt, on the model's loop with its sampling delay). `make sweep` records MTIE, peak drop
and jitter against carrier at tt in `doc/sweep.md`; at 380 MHz MTIE reads 4.26 ns, above the
4.2 ns that the row sets at 600 MHz.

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

Simulation cost: the core has 655 MOSFET instances (691 with the logic's six output buffers); the
mmd stays at 248 against its 200, and the whole core at 655 against the plan's 650. @CITIME@ The
fits run two ngspice at a time inside a bench, no bench runs at a lower priority than another,
and CI prints each run's wall and CPU time (`tools/bench_times.py`).

`make crossings` runs each block's shortest bench at four corners beyond sign-off (slow-cold,
fast-hot, and passives against transistors); its last record, `doc/crossings.md`, is of the first
ring with the folded-cascode pump and was not rerun on this tree.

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
    make crossings           block benches at four corners beyond sign-off (60 min)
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
