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
`spice/urbel_core.sp`. The fb-domain logic is synthesisable SystemVerilog in `rtl/`
(`urbel_mash`, `urbel_tie`, `urbel_fbdom`); in the transistor decks it runs in Icarus through
ngspice's d_cosim and drives the blocks through kit standard-cell buffers.

## Results

Figures from the project's own runs. "schematic" means the transistor schematics with estimated
wire loads (nothing is drawn yet); no figure here comes from an extracted layout or from the loop
model, which is not built yet. Random jitter and phase noise are not estimated yet.

| figure | value | limit | source and run |
|---|---|---|---|
| loop: frequency error, least squares over the last 2 us | 1.09 ppm | 100 ppm | schematic, loop bench at tt in `signoff run` (a fresh-clone run of `.ci/run`; 4 us, 600 MHz carrier at +3.5 %, swallows on, band 4, filter preset 0.79 V) |
| loop: largest REF-to-fb edge error over the last 1 us | 2.92 ns | 5 ns | same run |
| loop: TIE peak-to-peak at OUT against an ideal 600 MHz carrier, last 2 us | 2.28 ns | 4.2 ns | same run |
| loop: edges swallowed at OUT, last 2 us | 42 | at least 10 | same run |
| loop: swallows less requests | 0 | 0 | same run |
| ring: lowest band at 0.45 V / highest band at 1.15 V | 257.8 / 1165.0 MHz (tt), 185.6 / 964.8 (slow), 355.5 / 1389.9 (fast) | at most 380 / at least 749 | schematic, `signoff run` vco bench |
| ring: least overlap of adjacent bands | 30.3 % (tt), 25.4 % (slow), 35.6 % (fast) | at least 8 % | same |
| ring: gain max/min within a band | 1.36 (tt), 1.47 (slow), 1.30 (fast) | plan: 1.5 | same |
| ring: duty error of ck | 2.4 % (tt), 1.9 % (slow), 2.7 % (fast) | plan: 4 % | same |
| ring: power near 700 MHz | 0.78 mW (tt, 691 MHz) | budget 3 mW | same |
| whole loop simulation cost | 43 ms a time step, about 1.4 s a simulated ns | (R14) | 20 ns whole-loop run at tt, machine loaded, KLU |

That loop run started 0.91 ns from lock (`initial_phase_error_ns`), issued 41 requests and took
97 minutes on a machine loaded with other simulations; its lock transient is
`docs/plots/lock_transient_tt.png` (written by `benches/loop_post.py --plot`, as `make loop`
does). An earlier cut of the ring (band 3, preset 0.91 V) gave 3.57 ppm, 2.93 ns, 2.28 ns, 42
swallows and no miscount on the same bench. Bring-up steps: `docs/bringup.md`.

Everything else in the specification (hop, MTIE and spectrum, jitter, reference spur, swallow
pulse with mismatch, power, corners of the loop, model agreement, logic bench and flow) is not
built yet and stands in `signoff/pending` with its reason.

## Set-up

Main job, the whole transistor loop at one corner, with its lock transient in
`docs/plots/lock_transient_tt.png`:

    make loop CORNER=tt

Tests, as CI runs them (build from source, the project's own tests, `signoff run` on each
configuration in `signoff/`, and the list of what is not met or not built yet):

    make test

The project needs `signoff`, the machine's sign-off command (`signoff help`), besides ngspice,
Icarus Verilog, Yosys, Python 3 with numpy, matplotlib and pytest. Only the last line of
`signoff run`, `SIGNOFF PASS`, is signed off; `SIGNOFF OPEN` means that all that failed is on
the pending list `signoff/pending`, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| `spice/` | the nine leaf blocks and `urbel_core.sp` |
| `rtl/` | the fb-domain logic |
| `benches/` | ngspice decks: `loop.sp` (whole transistor loop), `vco.sp` (tuning curves), `loop_behav.sp` (bring-up loop on behavioural blocks), block decks; `loop_post.py` (the loop bench's figures) |
| `meas/` | measurement code (edges, frequency error, phase window, TIE, swallows) |
| `tests/` | tests of the measurement code (pytest) and of the logic (Icarus) |
| `signoff/` | `urbel.toml` (the configuration), `urbel.limits.toml` (the specification's locked limits), `pending` |
| `docs/` | review table, design failures, plots |
