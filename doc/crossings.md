# Corner crossings

`make crossings` (`benches/crossings.py`) runs each block's shortest bench once at four corners
beyond the three sign-off corners. It looks for a block that stops working there, such as a ring
that does not oscillate, a band gap, a wrong division count or a pump that does not source or sink.
The benches are the block fits of `benches/fit/` (the same decks and readers that
`benches/fit_blocks.py` uses) and the vco bench `benches/vco.sp`. Every run is of the schematic
cells with junction areas and estimated wire loads. No layout exists yet.

## Corners

| corner | transistors | resistors and capacitors | temperature | supply |
|---|---|---|---|---|
| slow_cold | ss | high | -40 C | 1.71 V |
| fast_hot | ff | low | 125 C | 1.71 V |
| ss_rc_low | ss | low | 27 C | 1.71 V |
| ff_rc_high | ff | high | 27 C | 1.89 V |

The kit sets the passives apart from the transistors. In its combined library the transistors come
from `parameters_fet_X` and `corners/X`, while `parameters_res_{low,nom,high}` and
`parameters_cap_{low,nom,high}` set the sheet resistance of res_high_po and the MIM capacitance, and
`rescap/res_R__cap_C` does the same for the discrete models. The library's named sections tie them
(ss and ff come with nominal R and C, and ll, hh, hl and lh with tt transistors), so the header
includes the files one by one, as the sign-off header does. res_high_po moves by about 14 % and
cap_mim_m3_1 by about 11 % between nominal and either end.

slow_cold and fast_hot keep the passives of the sign-off corner with the same transistors. In the
two crossed corners we take the supply end that goes with the transistors, 1.71 V with ss and 1.89 V
with ff, so the crossing adds to the transistor corner's stress rather than easing it.

## What is judged

| block | run | figure | limit |
|---|---|---|---|
| ring | fit ring decks, two pilots and eight band staircases from vdd down to 0 V | fmin (band 0 at 0.45 V), fmax (band 7 at 1.15 V), least overlap of adjacent bands | rows band_low, band_high and band_overlap (380 MHz, 749 MHz, 8 %), and no band stopped anywhere on the grid |
| vco | `benches/vco.sp`, with the bias block and the real dividers on ck | the same three figures | the same rows |
| cp | fit cp, operating points | up and down current at trim 5 and 0.8 V | 10 to 40 uA |
| | | up/down mismatch over 0.35 to 1.2 V, trim 5 | 5 % |
| | | least current over 0.4 to 1.2 V, over its value at 0.8 V | 90 % |
| lf | fit lf, ac impedance of the vctrl node | R1, C1, C2 | within 20 % of the architecture's 23 kOhm, 16 pF and 0.8 pF |
| pfd | fit pfd, zero phase error at 50 MHz into the pump | reset pulse (up and dn both high) | 200 ps to 1 ns |
| mmd | fit mmd, 600 MHz, word 12 then 11 | cycle counts, latency p, ck to fb delay | counts right, p = 2, delay at most 1.07 ns |
| out | fit out, 600 MHz, oen high, no request, 1 pF | OUT follows ck, ck to OUT delay | delay at most 1.07 ns |

Only the ring's limits are rows of the specification. The others are our own bounds for this run.
The pump current range and the mismatch budget are those of the architecture (leaf blocks and
budgets), and 200 ps to 1 ns is the pulse range over which the pump's charge was measured as
0.9 Icp dt (block notes, charge pump). The filter
values may move by the kit's R and C spread and a little more. 1.07 ns is 0.8 of the 749 MHz period,
beyond which the previous ck edge is no longer surely the one that caused a divider or output edge.
The fit readers fail the run when a count is wrong, when up or dn does not pulse every cycle or when
OUT stops following ck, so such a failure shows as a failed run, never as a figure.

The script runs two tasks a corner, the block fits one deck at a time and the vco bench, with at
most two ngspice at once. Each corner has its own folder `build/crossings/<corner>/` with one folder
a run, and the table goes to `build/crossings/table.md`. Every corner whose fits all read also gets
`params_blocks.txt`, the loop model's parameter file. The exit status is 0 when every figure is met,
1 when a figure misses (the table is still written) and 2 when a run fails or a figure cannot be
read.

## Results on the drawn ring

One run of `make crossings` on the tree of commit 4d04a53 (the drawn ring's merged extraction,
the jitter rework's bias and the pump's one-stage amplifier), 65 minutes with two ngspice at once
on a machine shared with a CI run, exit status 1: five misses, no failed run.

| figure (run) | limit | slow_cold | fast_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| fmin, band 0 at 0.45 V (vco) | at most 380 MHz | 174.8 MHz | 278.3 MHz | 281.9 MHz | 177.8 MHz |
| fmax, band 7 at 1.15 V (vco) | at least 749 MHz | 848.5 MHz | 1095.8 MHz | 908.1 MHz | 1085.8 MHz |
| least band overlap (vco) | at least 8 % | 5.3 % (miss) | 32.1 % | 4.3 % (miss) | 49.8 % |
| least band overlap (ring_b*) | at least 8 % | 5.2 % (miss) | 33.4 % | 4.2 % (miss) | 49.4 % |
| duty error (vco) | | 5.44 % | 5.64 % | 3.76 % | 6.19 % |
| cp: up/down mismatch over 0.35 to 1.2 V (cp) | at most 5 % | 0.73 % | 9.37 % (miss) | 0.38 % | 1.42 % |

Every other figure of the table below was met at every corner (build/crossings/table.md of that
run). The drawn ring's bands overlap by less than 8 % at slow_cold and ss_rc_low, where the
schematic with estimated loads kept 18.0 and 23.5 % on the first ring; at the sign-off corners
the least overlap is 14.5 % (slow). The pump's mismatch at fast_hot is the known M4 miss.

## Earlier results

This record is of the tree of commit 0a24bf9: the first ring and the pump's folded-cascode
replica amplifier. The product now has the reworked ring and the pump's first, one-stage
amplifier, and `make crossings` was not rerun on it. With that amplifier the earlier runs gave an
up/down mismatch of 9.37 % at 0.35 V and 5.96 % at 0.40 V at fast_hot (trim 5), which misses the
5 % bound (block notes, charge pump). The reworked ring's bands at these corners are not known.

One run of `make crossings` (`python3 benches/crossings.py`) at all four corners, schematic,
60 minutes with two ngspice at once on a machine shared with other runs (the previous record
took 26 minutes), exit
status 0 (every figure met).
Each figure's run is the folder `build/crossings/<corner>/<run>`, with `<run>` named in the first
column (`ring_b*` for the eight band runs).

| block: figure (run) | limit | slow_cold | fast_hot | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| ring: fmin (band 0, 0.45 V) (ring_b*) | at most 380 MHz | 205.6 MHz | 252.9 MHz | 321.4 MHz | 211.5 MHz |
| ring: fmax (band 7, 1.15 V) (ring_b*) | at least 749 MHz | 968.5 MHz | 1143.5 MHz | 1118.7 MHz | 1162.2 MHz |
| ring: least band overlap (ring_b*) | at least 8 % | 18.0 % | 57.0 % | 23.5 % | 35.2 % |
| ring: bands stopped on the grid 0 V to vdd (ring_b*) | none | none | none | none | none |
| ring: df/dib (band 4, 0.8 V) (ring_b*) |  | 0.045 | 0.093 | 0.048 | 0.068 |
| vco: fmin (band 0, 0.45 V) (vco) | at most 380 MHz | 205.6 MHz | 253.1 MHz | 321.3 MHz | 211.6 MHz |
| vco: fmax (band 7, 1.15 V) (vco) | at least 749 MHz | 968.1 MHz | 1158.0 MHz | 1119.8 MHz | 1170.9 MHz |
| vco: least band overlap (vco) | at least 8 % | 18.2 % | 56.5 % | 23.6 % | 35.1 % |
| vco: Kvco, bands 0 / 4 / 7 (vco) |  | 152 / 276 / 418 MHz/V | 336 / 544 / 729 MHz/V | 231 / 356 / 441 MHz/V | 214 / 399 / 641 MHz/V |
| vco: gain ratio, worst band (vco) |  | 1.67 | 1.32 | 1.57 | 1.29 |
| vco: duty error (vco) |  | 3.23 % | 2.34 % | 2.63 % | 2.68 % |
| vco: ib_ring from the bias block (vco) |  | 8.62 uA | 10.32 uA | 11.16 uA | 9.09 uA |
| vco: df/dib (band 4, 0.8 V) (vco) |  | 0.046 | 0.093 | 0.048 | 0.068 |
| cp: up current, trim 5, 0.8 V (cp) | 10 to 40 uA | 17.21 uA | 20.90 uA | 22.35 uA | 18.40 uA |
| cp: down current, trim 5, 0.8 V (cp) | 10 to 40 uA | 17.21 uA | 20.90 uA | 22.36 uA | 18.39 uA |
| cp: up/down mismatch over 0.35 to 1.2 V (cp) | at most 5 % | 1.01 % | 0.03 % | 0.42 % | 0.11 % |
| cp: least current over 0.4 to 1.2 V, over its 0.8 V value (cp) | at least 90 % | 96.5 % | 96.9 % | 97.0 % | 96.4 % |
| cp: clamp level (cp) |  | 1.197 V | 1.205 V | 1.198 V | 1.335 V |
| lf: R1 (lf) | 18.4 to 27.6 kOhm | 25.4 kOhm | 21.3 kOhm | 19.6 kOhm | 26.8 kOhm |
| lf: C1 (lf) | 12.8 to 19.2 pF | 18 pF | 14.2 pF | 14.2 pF | 18 pF |
| lf: C2 (lf) | 0.64 to 0.96 pF | 0.862 pF | 0.688 pF | 0.692 pF | 0.859 pF |
| pfd: reset pulse (up and dn both high) (pfd) | 200 to 1000 ps | 380 ps | 279 ps | 393 ps | 235 ps |
| pfd: ref to up delay (pfd) |  | 242 ps | 179 ps | 244 ps | 157 ps |
| mmd: counts 12 then 11 at 600 MHz (mmd) | right | right | right | right | right |
| mmd: word-to-count latency p (mmd) | = 2 | 2 | 2 | 2 | 2 |
| mmd: ck to fb delay (mmd) | at most 1068 ps | 477 ps | 365 ps | 480 ps | 306 ps |
| out: OUT follows ck at 600 MHz (out) | yes | yes | yes | yes | yes |
| out: ck to OUT delay (out) | at most 1068 ps | 649 ps | 503 ps | 654 ps | 417 ps |

The pump's mismatch is judged from 0.35 V, below the hold tap VLO (0.43 V at 1.71 V), since the
loop can lock that low in a band. With the folded-cascode replica amplifier (block notes, charge
pump) it is 0.03 % at fast_hot, where the first amplifier gave 9.4 % at 0.35 V and 5.96 % at
0.40 V. The worst point elsewhere is 1.01 % at 1.2 V at slow_cold, where the replica amplifier's
input pair nears its tail. The two ring benches agree within 15 MHz on fmin and fmax and within
0.5 points on the overlap.

## Observations

- The least band overlap falls to 18.0 % at slow_cold, in the top pair, against 27.2 % at the slow
  sign-off corner. It is still more than twice the row.
- At fast_hot the tuning range of each band grows (band 0 spans 253 to 480 MHz), so the overlap
  rises and Kvco in band 7 reaches 729 MHz/V, 1.74 times its value at slow_cold (418 MHz/V). The
  trim holds Icp Kvco/N, so it must take a lower code there. The loop model was not run at these
  corners, so the bandwidth and phase margin there are not known.
- At slow_cold every band flattens above 1.15 V (band 7 runs at 968.5, 984.0 and 983.5 MHz at 1.15,
  1.4 and 1.71 V, ring fit), so Kvco almost vanishes there. The pump's clamp
  holds vctrl below 1.197 V at this corner, so the loop reaches only the start of the flat part.
- fmax stays above 960 MHz at every corner. An extracted ring is expected to run well below
  its schematic (0.45 to 0.8 of it), so these margins hold for the schematic alone.
- The shortest reset pulse is 235 ps at ff_rc_high, and the longest ck to OUT delay 654 ps at
  ss_rc_low.

## Not covered

- One run a corner, without mismatch samples. sf and fs transistors were not run.
- The mmd ran at 600 MHz with one word change only, not at the ring's top frequency with vctrl at
  the clamp, and not through every code.
- The output bench has no swallow request, so the least pulse around a swallow is not measured here.
  The selector's own design deck ran at slow_cold and fast_hot at 380 and 749 MHz and at both
  duty extremes of ck (block notes, swallow selector).
- The pfd ran at zero phase error only. Both outputs pulse every cycle there, but no phase offset
  was swept.
- Pump mismatch and compliance are judged at trim 5 only. The other trims were measured at 0.8 V and
  are written to the parameter file without a limit. Trims 0 and 15 were swept with the same deck
  outside this script at fast_hot and the sign-off corners (block notes, charge pump).
- No closed loop ran at these corners, neither the model nor the transistor loop, so band search,
  lock, bandwidth, phase margin and jitter are not known there. The parameter files in
  `build/crossings/<corner>/` allow a model run.
- The ring fit's own temperature points (band 4 at 0.8 V at -40 and 125 C) and its df/dib runs are
  made at every corner but not judged. The bias block and the spine driver are covered only as they
  sit in the benches above, and the logic's timing not at all.
