# Block notes

These notes hold the design reasoning and the block-level figures of the leaf circuits in
`spice/`. Every figure below is from a schematic run (junction areas and estimated wire loads, no
layout) and names the deck that made it. The decks named `pump_dev_*` and `pfd_dev` were design
decks of the first loop; they were retired once their figures were recorded here. The pump bench
now measures the pump in lock (Pump bench).

## Bias
The bias block sources about 10 uA into each of `ib_cp` and `ib_ring`. Each receiving block sinks
it through a diode-connected nfet, so the pin sits near one nfet Vgs (0.5 to 0.9 V).

It has two parts:
- A beta multiplier (nfet 1:4 with a res_high_po source resistor, pfet 1:1 mirror) with its
  start-up. It only biases the error amplifier of the second part, so its 1/(mu R^2) drift over
  temperature does not reach the outputs.
- A V/R current. The amplifier holds the top of `rset` at 0.51 vdd (a res_high_po divider)
  through the master pfet, and the outputs mirror it 1:1. So ib = 0.51 vdd / rset, built from
  the same unit as the loop filter's R1 (res_high_po w = 1, l = 34.6, about 11.6 kOhm at
  typical). Icp R1 is then a resistor ratio times vdd and holds over process and temperature;
  only the supply tolerance reaches it.

With `en` = 0 every pfet gate goes to vdd, every nfet bias gate to vss, the divider opens and the
start-up is disabled, so both outputs carry no current.

| figure (pump_dev_bias, each output into a 10-unit nfet diode) | tt | slow | fast |
|---|---|---|---|
| output current | 9.95 uA (10.23 at -40 C, 9.40 at 125 C) | 7.93 uA | 12.47 uA |
| output with en = 0 | 3 pA | 0.15 nA | |
| en to 90 % | 0.7 us | | |
| supply power | 0.076 mW | 0.061 mW | 0.097 mW |

## Phase-frequency detector
Two dynamic resettable rising-edge flip-flops (the precharge form of the TSPC flip-flop with D
tied high) and an AND reset through a NAND and three inverters. Both outputs pulse at zero phase
error, so there is no dead zone. The pulse is 282 ps at tt, 400 ps at slow and 214 ps at fast
(width at half supply, pfd_dev, 50 MHz). `up` is high while ref leads fb and `dn` while fb leads
ref. True and complement outputs leave through paths of equal depth (three inverters against two
inverters and an always-on transmission gate), so they cross together.

## Charge pump
The pump is current steering. The up source is a pfet steered by transmission gates to `vctrl`
(up) or to `vbuf` (the dummy branch); the down sink is an nfet steered the same way. A
unity-gain buffer holds `vbuf` at `vctrl`, so both sources see the same drain voltage whether
steered in or out, and no charge is shared at the switching instant. Transmission gates (nfet
plus pfet_lvt) are used because a lone pfet does not turn on at 0.4 V nor a lone nfet at 1.2 V.

Matching comes from a half-size replica that meets at node `rep`. A second amplifier sets the
pfet gate so that `rep` sits at `vbuf`, that is at `vctrl`, so both halves carry the same current
at the same drain voltage over the compliance range. `rrep` sets the replica node's impedance,
which moves the replica loop's second pole far above its unity gain.

The second amplifier is one stage, a pfet_lvt pair into an nfet mirror, so its output cannot rise
above its tail, about `vctrl` + 0.45 V. At fast-hot (ff, 125 C, 1.71 V) the gate needs 0.80 to
0.86 V, so below about 0.5 V of `vctrl` the replica loses control and the up source runs high:
5.96 % of mismatch at 0.40 V (corner crossings). A folded cascode (output to vdd - 0.3 V) cut
that to 0.03 %, but in the closed loop at fast it left the phase error wandering by up to 12 ps
after a frequency step, where this amplifier stays within 2.5 ps (design failures), so the pump
keeps this one for now.

The current is set by ib sinking into a 10-unit nfet diode (1 uA a unit, w = 1, l = 2). The sink
is 10 units plus 2, 4, 8 and 16 units switched by trim0 to trim3 through source switches, so
Icp = 10 uA (1 + trim/5). Every unit group has the same kind of source switch, so the groups
match.

With `hold` = 1 both sources are steered to `vbuf`, the buffer's input moves from `vctrl` to the
ladder tap chosen by hsel (00 VLO 0.45 V, 01 VMID 0.80 V, 1x VHI 1.15 V at 1.8 V), and a wide
transmission gate joins `vbuf` to `vctrl`, so the buffer (class A, about 40 uA of pull-up) drives
the loop filter. The ladder (72 equal res_high_po units, about 430 kOhm, 4.2 uA) makes every level
a fixed fraction of vdd, as the ring's own ladder is.

The clamp is a pfet_lvt shunt from `vctrl` to vss whose gate is driven by an nfet-pair amplifier
comparing `vctrl` with the ladder tap `vcl`. Below `vcl` the shunt is off. A 0.5 pF capacitor holds
the shunt gate still through each up pulse, so the shunt answers a pulse's R1 drop at once while
the amplifier sets its bias from the average.

| figure (pump_dev_dc, pump_dev_pulse, pump_dev_hold, pump_dev_clamp, with bias and lf) | tt | slow | fast |
|---|---|---|---|
| up / down at trim 5, 0.8 V | 20.06 / 20.03 uA | 16.06 / 15.99 uA | 25.01 / 25.05 uA |
| up/down mismatch over 0.4 to 1.2 V, trim 5 | 0.23 % | 1.05 % | 0.16 % |
| up/down mismatch, trim 15 (one sweep) | | 3.0 % | 5.3 % (at 1.2 V, not met there) |
| supply power, trim 5 | 0.16 mW | 0.12 mW | 0.21 mW |
| clamp level, settled / peak | 1.27 / 1.28 V | 1.21 / 1.22 V | 1.33 / 1.35 V |

The charge per cycle is about 0.9 Icp dt for pulses of 0.2 to 1 ns. Hold brings `vctrl` within
5 mV of the tap in 30 to 52 ns, and C1 follows through R1 in 0.37 to 0.5 us. In the first 100 ns
of a clamp, before the shunt gate has settled, single pulses still reach 1.69, 1.57 and 1.77 V.

## Loop filter
R1 in series with C1 from `vctrl` to vss, and C2 across. R1 is two units of res_high_po w = 1,
l = 34.6 (23.2 kOhm at typical), the unit that sets the pump current in the bias block. C1 is
eight cap_mim_m3_1 units of 31.5 x 31.5 um (16.0 pF) and C2 one unit of 18.6 x 18.6 um (0.70 pF).
The pump adds 60 fF at `vctrl` and the ring's input and the wiring about 40 fF more, for about
0.8 pF in all. The MIM area is about 8,280 um^2, and the bottom plates go to vss.

A linear calculation over the kit's R and C (pump_dev_lf, Icp R1 = 0.257 vdd, Kvco/N 28.5 MHz/V,
0.1 pF of pump and ring load) gives:

| corner | crossover | phase margin, no delay | with the 10 ns sampling delay |
|---|---|---|---|
| tt | 1.99 MHz | 65.3 deg | 58.1 deg |
| slow | 1.86 MHz | 64.8 deg | 58.1 deg |
| fast | 2.14 MHz | 64.7 deg | 57.0 deg |

The zero is at 0.43 MHz and the pole at 9 MHz. For C1/C2 = 20 this zero placement is the best
within 0.1 degree; more margin needs a larger ratio (25 gives 60.6 deg and 30 gives 62.4 deg with
the delay, at 10 to 20 % more C1).

## Ring oscillator
Four pseudo-differential current-starved stages with a 3-bit band bank. Every stage has a pfet
and an nfet starving device, mirrored from one current Itot = Iv + Ifix. The nfet starvers carry
about 1.1 Itot each and set the current; the pfet starvers bound the rising edge at about 1.2
times that. The stages are four times the first ring's widths and currents at minimum length,
so the wire load of the drawn ring slows them less. The schematic carries no estimated wire
load; the drawn ring's extraction carries it (Ring layout).

- Iv: `vctrl` is shifted up by one lvt-pfet Vsg (a source follower biased from ib) and drives a
  follower degenerated by Rv (res_high_po, about 2.0 kOhm), so Iv = (vctrl + Vsgp - Vgsn) / Rv.
- Ifix: a mirror of ib (14.5 ib). ib is V/R from the bias block, so Itot is a sum of two
  currents of the form V/R of the same resistor type, and the tuning ratio is a resistor ratio.
  The ib gate line is filtered (250 kOhm, 9 pF and the gates on it), which keeps the bias
  block's noise out of the ring; the fixed share makes df/f about 0.3 times dib/ib.
- The summing diode XMPD is a wide lvt pfet at Vov <= 0.15 V at slow, so the follower below it
  stays saturated at 1.71 V. Its copy into the nfet reference is 1.65 times as wide and cascoded,
  the cascode gate biased from ib through its own RC filter, so the copy does not move with the
  reference's drain voltage.
- The nfet reference (1.5 times a starver's width and current) and the starvers are at l 1.5
  with Vdsat <= 0.25 V at slow and 1.15 V. At l 0.25 the reference carried most of the ring's
  phase noise; at l 2 the starvers' own share grew again (the kit's flicker and the stage's
  sensitivity at tn), so l 1.5 was kept.

The cross-coupled pair in each stage is at half strength. The single-ended loop has eight
inverters, so the ring also has a still state with a = b in every stage; with the pair at 1/3
strength or less, the ring stayed there from a common-mode start at some bands and vctrl, and
in the vco bench it stopped at three of its forty points. The pair's nfet is at minimum length,
which gave back most of the speed that the stronger pair costs.

The control path has three poles (gp, gn and the shifter's source p1), each at 68 MHz or
more at slow (estimated from the operating point's gm and gate capacitance). One pole with the
same first moment lies at 31 MHz at slow, 39 MHz at tt and 58 MHz at fast (vco bench,
`pole_mhz`), and the loop's phase budget takes that one. The ring still follows its supply at
about 280 MHz/V at 50 MHz (`push_mhz_per_v`): the swing between tn and tp moves with vdd, and gn
couples to vdd through the starvers' gate-drain overlap to tn and the cascode's drain junction.

The band code b2 b1 b0 is decoded by static gates to seven thermometer switches. Unit k is on
while the code is at most 7 - k, so code 0 has all seven on (lowest band) and code 7 none. The
unit areas grow 1.16 times a step. With the wire load the bank's span compresses, so the units
were refitted on the loaded nodes, at 2.7 times the first ring's side (4.56 to 7.10 um).
Left floating, an off unit's lower plate is pulled below ground by the ring's swing each cycle,
where the off switch conducts backwards, so it pumps itself up over microseconds and the ring
creeps up by up to 630 ppm in 2 us at tt after a band change (design failures). Each plate
therefore has its own pull-up to vdd, a res_xhigh_po of w 0.35 and l 40 (295 kOhm at tt, by the
kit's model with its narrow-width correction), far above the plate's 20 kOhm at the ring's
frequency and with no gate area. The vco bench's `creep_ppm` reads the frequency from 0.2 to
0.7 us after a change from code 0 to code 7 (all fourteen plates left floating, the largest
creep) at 0.8 V. On the schematic it read 697 / 1,104 / 463 ppm at tt / slow / fast without
the pull-ups and 10 / 47 / 2 ppm with them (one `signoff sim` run a corner). The pull-ups lift
band 7 by about 0.6 %, since a plate at vdd leaves its switch's drain junction at its smallest,
and the on units' switches sink up to 85 uA through them at code 0. An off plate swings to about
vdd + 0.8 V once the ring runs, and further while it starts, until the pull-up restores the
plate's mean. That voltage stands across its switch's drain and grounded gate (pending
`ring-plate-swing`).
Stage 4 drives two inverters with a weak cross-coupled pair (differential to CMOS), then a
buffer into `ck`.

The operating point is the ring's symmetric, metastable point, so a simulation must start stage 1
apart, for example `.ic v(x.ra1)=0 v(x.rb1)={vdd}` for an instance x.

## Divide-by-2
A TSPC toggle: a three-stage true single-phase flop whose inverting stage-3 output is fed back to
its data input, followed by one inverter. The rising edge of `ck2` is the flop's fast path (stage
3 pulls low through its clocked nfet stack, then the inverter). This is the edge that the
selector switches onto, and the selector's ck retiming stage copies exactly this path. The
falling edge comes about one stage later and only ends a full-period pulse at the selector. No
reset is needed, because the toggle runs from any state.

## Spine driver
Four tapered inverters (an even count, so `out` is in phase with `in`). With about 3 fF at the
input and 1 pF at the output the fan-out is about 330, taken in stages of about 3.6, 3.6, 4.5
and 5.7. The last stage is lighter than fan-out 4 because 1 pF alone costs C V^2 f = 2.27 mW at
700 MHz and 1.8 V against a 3.3 mW budget (a first cut at 3.7 throughout took 3.16 mW). The
pfet/nfet width ratio is about 2.2, so rise and fall delays match and the duty cycle passes
through. Widths are totals over the fingers, as are the junction areas.

## Core wiring
`spice/urbel_core.sp` wires the nine leaves. Its wire loads are estimates for the schematic
(about 2 fF per 10 um of wire; the receiving gates are in the blocks), and they go block by block
as each block is drawn and extracted.

## Multi-modulus divider (mmd)

The divider is a chain of four TSPC 2/3 cells in Vaucher's arrangement. Cell 0 is clocked by ck
and each further cell by the output of the cell below it. A cell holds two states, Q (its output)
and M (its mod-out), and its next state is

- Q+ = not Q and not (M and p)
- M+ = Q and mi

so a cell divides by 2, and by 3 once in a division cycle when its mod-in and its bit are set. The
cell takes its bit at the edge where M falls, which spares the usual cell's swallow flip-flop.
mi3 is tied high, mi2 = M3 or ext2, mi1 = M2 or ext1 and mi0 = M1. fb is M1 through three
inverters.

The chain length sets the range. Words 16..31 use all four cells, 8..15 three and 4..7 two. A
cut-off cell is held with Q = 0 and M = 1, so that when it is released it joins the cycle where
the chain expects it. Cell 3's clock stops while cell 2 is held, so its held state is also forced
statically on both of its outputs. Codes 0..3 clear p0 and p1 and read as 4.

The word passes two banks of five static flip-flops. Bank A takes p0..p4 on the rising edge of fb
(its clock runs two inverters behind fb), and bank B takes bank A on the same edge, so B's masters
close before A's outputs move. The cells and the chain length read bank B. The word the logic
presents after fb rising edge k therefore sets the cycle from edge k+2 to edge k+3 (p = 2, the
logic's P). A bank's master holds only while fb is high (2-3 ck periods). Bank B's slave holds for
the rest of the fb cycle (up to 81 ns at N = 31 and 380 MHz) with a minimum keeper switched in by
one nfet while fb is low. Bank A's slave has no keeper of its own: while fb is low bank B's master
follows it, and that master's inverted output is switched back onto it by a pfet while bank A's
clock is low. The banks take 100 of the divider's 248 MOSFETs (9 a flip-flop in bank A, 11 in
bank B), and the chain, its gates, the decode and the clock drivers 148. Always-on keepers and
long-channel keepers left the whole loop's operating point unsolved.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ck | in | ring output |
| p0..p4 | in | ratio word N (codes 0..3 read as 4), from the logic's fb-domain flops |
| fb | out | one rising edge every N ck periods, high for 2-3 ck periods; drives the pfd, the logic and bank B |

### Word timing

Bank A samples the word just after the fb edge at the pin. In the sweep (749 MHz, word 11 to 12,
the change timed at the pins) a change is counted whole with p = 2 from 0.08 ns after an fb rising
edge to 0.015 ns before the next at tt, from 0.11 ns after to 0.09 ns before at slow, and from
0.19 ns after (the earliest point taken) to 0.01 ns before at fast. A change
closer to the edge than that was taken by the edge itself (p = 1), whole; the sweep found no cycle
of mixed length. In the loop the logic changes the word about 0.5 ns after fb.

### Results

Schematic with estimated wire loads. The word comes from a 6-bit LFSR of kit flip-flops clocked by
fb (every code 0..31 once in 63 cycles, with every kind of step), through kit buffers and 20 fF.

| figure | tt | slow | fast |
|---|---|---|---|
| wrong counts in 68 cycles at 749 MHz | 0 | 0 | 0 |
| latency p | 2 | 2 | 2 |
| codes seen | 32 | 32 | 32 |
| top frequency run (MHz) | 1300 | 1040 | 1600 |
| wrong counts in 68 cycles there | 0 | 0 | 0 |
| power, sequence mean at 749 MHz (mW) | 0.121 | 0.115 | 0.130 |

These are runs of the 248-MOSFET divider (plain `benches/mmd.sp` decks at each corner).

The top frequency is the ring's top band with vctrl at the pump's clamp threshold (0.708 vdd) plus
7 %: the bias block and ring give 970, 1211 and 1492 MHz there at slow, tt and fast.

Held N = 11 at 380 MHz (29 ns cycles) at ff, 125 C, 1.71 V with the kit's mismatch (plain deck,
MC_MM_SWITCH = 1, seeds 1, 2 and 3): eight of eight cycles are 11 in each sample. With seed 1,
N = 31 (81.6 ns cycles) and N = 16 held as well.

A cycle-level model of this logic, run outside the project (every code, any sequence), counts
every cycle right but one: a word
of 4..7 held for two cycles or more, followed directly by 24..31, gives one cycle 8 short. The
modulator never steps by more than 7.

## Swallow selector (sel)

The selector passes ck to the spine and, for each toggle of req, passes ck2 = ck/2 for one ck2
period instead, so one rising edge of ck is swallowed. Its state changes only in a slot, the second
half of a ck period in which ck2 is low. Both clocks then stay low until the next ck edge, so the
source of out is switched only while both are low.

- ckd is ck retimed through a copy of div2's output path, so it rises together with ck2.
- The slot clock g rises when ckd falls while ck2 is low. ck2 reaches its gate three inverters
  late, so g stays low at the edge where ckd rises and ck2 falls (ck2's falling edge is also one
  div2 stage later than its rising edge).
- req passes two flip-flops on g (r1, r2). A third flip-flop x takes "r2 is about to change", so x
  is 1 for the one slot after each toggle and is ready right after g rises.
- oen passes two flip-flops on g (o1, o2).
- out = o2 and (ckd while x = 0, ck2 while x = 1), from two three-input NANDs with the clock on the
  input next to the output, a NAND and two inverters.

Requests now arrive retimed onto REF, at least one REF period (7.6 ck periods or more) apart, and a
slot comes every second ck period, so the synchroniser itself is the one-deep pending flag. A toggle
that arrives while oen is low is dropped, since out stays low whatever x does. The five TSPC
flip-flops are clocked every second ck period, so no node holds for longer than 1.5 ck periods.
A TSPC output is driven only while g is high, so the two output selects (o2 and x) each carry a
weak latch, an inverter with a long feedback inverter (four MOSFETs). The NAND3s' inner nodes swing
with ckd and ck2 next to o2 and x, and a held select must not drift or be kicked there. r1, r2 and
o1 stay dynamic, since only the next flop samples them. At the rising edge of g, while both clocks
are low, a TSPC output that stays high dips briefly before its precharged node falls. On o2 the dip
reached 1.175 V at slow-cold and 749 MHz without the latch and 1.335 V with it, at 1.71 V, far
above the NAND3's threshold, and o2 is back above 1.7 V about 0.1 ck period before ckd and ck2
rise. While ck is stopped (en = 0) the
other nodes are not held, and out may then rest at either level. The selector has 108 MOSFETs.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.8 V |
| ck | in | ring output |
| ck2 | in | div2 output |
| req | in | swallow request, one toggle a swallow, from the REF-domain retiming |
| oen | in | output enable; acts at a slot after two flip-flops |
| out | out | to the spine |

### Results

The selector is judged with div2 and the spine by the output-stage bench (Output-stage bench
below). Runs of its earlier design deck, which that bench replaced, read 0.155 to 0.194 mW for
the selector with div2 at 749 MHz (no swallow) and 5.2 to 6.4 fF on ck, at five corners without
mismatch.

### Output-stage fault

The output-stage fault (`fault-circuit`, `tests/faults/sel_oen_unsynchronised.patch`) wires oen
straight to the two output NAND3s in place of o2, the slip that the two oen flip-flops are
there to prevent. An oen edge then acts at whatever phase it arrives, and one that lands while
the selected clock is high cuts that pulse short. The swallows still equal the toggles, so the
fault shows only in the pulse widths next to oen's edges.

| corner | least pulse, clean (10 samples) | with the fault (10 samples) | where, with the fault |
|---|---|---|---|
| tt | 41.71 to 43.64 % | 19.15 to 21.76 % | 749 MHz, a high pulse 0.2 ck periods after an oen fall |
| slow | 42.65 to 46.02 % | 7.39 to 15.40 % | 749 MHz, a high pulse 0.3 ck periods after an oen fall |
| fast | 41.45 to 42.85 % | 22.31 to 23.52 % | 749 MHz, a high pulse 0.1 ck periods after an oen fall |

Output-stage bench on the schematics, one `signoff sim signoff/urbel.toml out --corner C
--samples 10` run a corner on the clean tree and one on a copy with the patch applied. With the
fault every sample swallows 26 of 26 toggles, and oen's rises act 0.17 to 0.81 ck periods after
the edge at tt, where the clean circuit takes 2.93 to 4.51. The fault's three runs took 702 CPU-s
(212, 193 and 297 s at tt, slow and fast), about 29 r at r = 24 s. signoff reruns the row alone
for the fault, at each of its corners, so CI pays about as much again as for the row itself.

Two other slips were run at tt on the selector's earlier design deck (749 and 380 MHz, 50 %
duty, no mismatch) and not chosen. oen through one flip-flop in place of two, with an inverter
for the other inversion, read 49.0 % against 49.1 % clean, because a noiseless transient has no
metastability and the one flop still acts in a slot. A slot clock that takes ckd in place of
ckdn read 12.4 % but swallowed nothing, which the loop bench's swallow count would show as well.

## vco bench

The ring now takes ib_ring from the bias block (ib_cp goes into a copy of the pump's 10-unit input
diode), and ck carries the real mmd (N = 12), div2 and the selector (oen high, no request) with the
core's 20 fF of ck wire. The dividers run on their own supply, which rises at the start of each
transient, and the bias on its own, so p_700_mw is the ring's power alone. df/dib adds 10 % of the
bias block's own ib_ring through a current source.

| figure | tt | slow | fast |
|---|---|---|---|
| fmin_mhz (band 0, 0.45 V) | 240.8 | 189.3 | 316.9 |
| fmax_mhz (band 7, 1.15 V) | 1042.8 | 824.4 | 1363.2 |
| overlap_min_pct | 25.8 | 17.6 | 41.4 |
| gain_ratio_max | 2.62 | 2.77 | 1.98 |
| duty_err_pct | 1.63 | 0.95 | 2.22 |
| ib_ring_ua (bias block) | 9.92 | 7.90 | 12.43 |
| p_700_mw (f_700_mhz) | 4.20 (702) | 2.85 (696) | 5.62 (699) |
| dfdib_pct_per_pct | 0.317 | 0.275 | 0.383 |
| push_mhz_per_v (10 mV, 50 MHz on vdd) | 245.1 | 256.8 | 223.9 |
| pole_mhz (10 mV step on vctrl) | 47.6 | 33.1 | 61.2 |

Schematic with estimated wire loads, one `signoff sim signoff/urbel.toml vco --corner C` run a
corner on this ring (not a CI run). The rows band_low, band_high and band_overlap are met at all
three corners, and the slow top band keeps 10 % over 749 MHz by 0.5 MHz. At fast, band 0 at
0.45 V sits 17 % below the 380 MHz limit. The ring alone takes 4.20 mW at 702 MHz at tt and
5.62 mW at 699 MHz at fast, above the 3.8 mW it was given at 700 MHz. Its bias branches carry
about 0.75 mA at 0.8 V and slow (0.28 mA in the summing diode, 0.47 mA in the reference), which
sets the mirrors' and the reference's noise (Jitter bench).

## Jitter bench

The jitter rows have a bench of their own (`benches/jitter_bench.py`), so the model bench fits no
noise. It fits the tables of the bands that its carriers lock on, the ring's control-path pole,
the pump, the filter, the pfd and the mmd, then runs the noise fits and the model's `jitter`
scenario. The model locks on preset band and trim codes at each carrier (400, 600 and 700 MHz,
and 621 MHz for the fractional figure). These are the codes that the logic's calibration chose in
the model bench's hop run of commit 2a212dd with every band fitted.

The noise fits take the band that reaches 600 MHz nearest 0.8 V among the tables they find.
Because the bank's frequency rises with the band code at every vctrl, only the noise band's
neighbour across 0.8 V can compete, so that neighbour is fitted as well. This gives the same
operating point as with every band (`noise.op = 4 0.75656` at tt, as in the model bench).

| | tt | slow | fast |
|---|---|---|---|
| bands fitted | 2 to 6 | 3, 5, 6, 7 | 0, 2, 3 |
| codes at 400 / 600 / 700 / 621 MHz (band, trim) | 2,3 / 4,5 / 6,4 / 5,4 | 3,6 / 6,6 / 7,8 / 6,6 | 0,2 / 2,3 / 3,3 / 3,2 |
| noise band and its neighbour | 4, 3 | 6, 5 | 2, 3 |
| jitter_int_ps (worst carrier) | 6.57 (400 MHz) | 10.67 (400 MHz) | 6.43 (700 MHz) |
| of which starving reference / stages / mirrors / V-to-I | 3.65 / 2.80 / 3.08 / 2.25 | 4.26 / 8.02 / 3.88 / 3.05 | 4.22 / 2.05 / 3.21 / 2.22 |
| of which pump / R1 / bias block | 1.42 / 2.30 / 0.40 | 1.42 / 2.17 / 0.48 | 1.06 / 1.66 / 0.45 |
| jitter_frac_ps | 94.6 | 66.1 | 104.8 |

Figures are model estimates from one `signoff sim signoff/urbel.toml jitter --corner C` run a
corner on this ring (schematic, not a CI run), and the preset codes held at every corner. On the
drawn ring (fresh-clone CI run of commit 4d04a53) jitter_int reads 6.40 / 11.29 / 7.49 ps, the
stages 2.7 / 8.7 / 2.9 ps; at fast the preset codes did not hold there and are now the ones that
the logic's calibration chose in that run. The drawn ring with the bias part at its earlier sizes
read 12.55 ps at slow (one `signoff sim` run).

Above about 1 MHz, where the loop leaves the ring's noise, the devices that set the starving
current are dominated by their channel thermal noise. A lone nfet at the reference's 311 uA and
l 1.5 at slow shows flicker at -148.6 and thermal noise at -148.0 dB/Hz relative to its current
at 1 MHz, and the lvt summing diode at 141 uA -155.6 against -148.4 dB/Hz (`.noise`, one
device). Length therefore buys little, while each device's share falls with its current at a
fixed Vov. So Itot is about 0.9 of a stage's current and the reference carries 1.5 stage
currents. At slow this took the mirrors from 5.28 to 3.88 ps, the reference from 5.25 to 4.26 ps
and the V-to-I from 3.98 to 3.05 ps, and jitter_int from 11.95 to 10.67 ps, for 0.42 mW near
700 MHz (2.43 to 2.85 mW). The stages stay at 8.0 ps at slow against their 7 ps: the starvers'
own thermal noise at the stage's current and Vdsat <= 0.25 V leaves no size to change, and the
starvers and reference at l 2 did not lower it (design failures). The fitted control-path pole
rose from 29.0 to 35.3 MHz at slow, and jitter_frac, a stretch row already missed, rose with it
from 64.8 to 66.1 ps (its MASH part from 63.7 to 65.2 ps).

Where a preset band no longer reaches its carrier between the hold taps, or the noise band's
check fails, the bench says so, fits every band and lets the logic calibrate. The codes are then
taken from a new model bench run and entered again.

## Pump bench

The pump bench (`benches/pump_bench.py`, its decks in `benches/pump/`) judges the reference spur.
At each corner it takes the jitter bench's preset band and trim for each integer carrier (400,
600 and 700 MHz, N = 8, 12 and 14) and works in three steps:
- The drawn ring with its ck loads (the fit ring deck's) runs at two levels of vctrl, 40 mV apart
  about the lock voltage that the bench found before at that corner and carrier. Each level is a
  transient from the ring's operating point, and its frequency is read from ck's rising edges
  after the fifth. The lock voltage lies on the chord through the two levels, and Kvco is the
  chord's slope, which for a parabola is its slope at the midpoint. A carrier more than 20 mV
  outside the levels takes a second run about that estimate. An ac point at each level gives the
  ring's control-input admittance at 50 MHz.
- pfd, cp (ib from the bias block) and lf run in integer lock. REF and fb are 50 MHz pulse trains
  with 100 ps edges through 200 Ohm, and vctrl and the C1 node start at the lock voltage. The
  ring's control input is a capacitor of the imaginary part of its admittance; the real part left
  out is 1.4 to 2.3 % of the node's admittance at 50 MHz (`ring_load_pct`). A transient on the
  oscillating ring read the same admittance as the ac point within 0.5 % (band 4 at 0.8 V, tt).
  Two runs with fb's source 0 and 10 ps late come first, then runs at the offset where the
  least-squares line of drift against offset crosses zero, until a run drifts by less than 1 ps
  of offset, four runs at most. Each run lasts eight REF cycles, and the last three are read.
- A1 is the 50 MHz component of vctrl over those cycles with the straight-line drift of the cycle
  means taken off, read on the runs' least-squares lines at zero drift, as are the pump's current
  and fb's delay at the pfd. The spur is 20 log10(Kvco A1 / (2 fref)). `cp_mismatch_pct` is the
  worst up/down mismatch over 0.35 to 1.2 V at each trim in use, from DC sweeps with the idle
  current taken off.

The figure takes no credit for the ring's control-path pole (35 to 62 MHz), which would lower the
sideband by 2 to 5 dB, and leaves the supply's 50 MHz ripple to the power bench (N5). The
lock runs hold the time step to 10 ps around each pulse (design failures).

| figure | tt | slow | fast |
|---|---|---|---|
| ref_spur_dbc (carrier) | -66.30 (700 MHz) | -70.20 (700 MHz) | -67.78 (700 MHz) |
| spur at 400 / 600 / 700 MHz (dBc) | -74.80 / -77.81 / -66.30 | -86.95 / -72.90 / -70.20 | -77.83 / -68.84 / -67.78 |
| A1 (uV) | 61.8 / 37.4 / 83.8 | 22.3 / 61.2 / 77.6 | 44.7 / 72.5 / 72.0 |
| Kvco (MHz/V) | 294.5 / 344.4 / 577.3 | 201.4 / 370.2 / 398.0 | 287.0 / 498.1 / 567.1 |
| lock vctrl (V) | 0.706 / 0.793 / 0.589 | 0.789 / 0.672 / 0.610 | 0.801 / 0.677 / 0.681 |
| static phase offset, fb late at the pfd (ps) | 11.5 / 5.4 / 13.5 | 2.9 / 5.8 / 6.2 | 11.7 / 18.1 / 18.2 |
| band, trim | 2,3 / 4,5 / 6,4 | 3,6 / 6,6 / 7,8 | 0,3 / 3,3 / 4,3 |
| cp_mismatch_pct (trims) | 0.265 (3), 0.246 (4), 0.231 (5) | 1.379 (6), 1.016 (8) | 0.095 (3) |
| ring_load_pct | 1.87 | 2.27 | 1.47 |
| CPU / wall (s) | 80 / 41 | 75 / 38 | 82 / 43 |
| CPU / wall (r) | 3.3 / 1.7 | 3.1 / 1.6 | 3.4 / 1.8 |

Drawn ring (its extraction) and the other blocks as schematics, one `signoff sim
signoff/urbel.toml pump --corner C` run a corner (not a CI run), the three corners side by side
on 8 cores. The row holds at every corner with 31 dB or more to spare. r is 24.0 s, the speed
deck run just after. Each corner's run took one kvco run a carrier and two lock runs a carrier.

Three pump slips were run at tt as candidates for a circuit fault of this bench (one `signoff sim`
run each, its decks one at a time). Without vbuf's 0.8 pF reservoir the spur is -66.23 dBc at
700 MHz, within 0.1 dB of the clean circuit. The dummy branch without its buffer a1, and the
dummy up gate with its controls swapped, raise the 50 MHz ripple from tens of microvolts to 2 to
24 mV, but they move the search's estimates of fb's offset to 0.1 to 2.4 ns. The zero-drift
search then misses its 1 ps after four runs at two or three of the carriers, so the bench stops
with an error and gives no figure, which a fault run does not count as a catch.

## Loop bench

The loop bench keeps its 3.2 us run. It starts with the filter at 0.80 V in band 4 and REF
placed 1 ns after each of the divider's first edges, and the logic takes up FCW 12.42 about
0.26 us after its reset, so the loop settles from a 3.5 % step. We tried a closer preset: the
filter at the 621 MHz lock (0.812 V on vctrl and the C1 node) with REF 0.15 ns from the
divider's first edges. It did not shorten the settling, because the logic holds integer mode
for its first fb cycles, so fb runs 3.5 % fast until the FCW is taken up, leads by up to 2.2 ns
and pulls vctrl down to 0.73 V before the loop turns. The filter zero's slow tail then reaches
the frequency window's noise only near 1.3 us.

| figure | 3.2 us, filter at 0.80 V | 3.2 us, at 0.812 V | 3.0 us, at 0.812 V | 2.6 us, at 0.812 V | limit |
|---|---|---|---|---|---|
| freq_error_ppm (last 2 us) | 9.58 | 31.2 | 55.9 | 241.8 | 100 |
| phase_window_ns (last 1 us) | 2.63 | 2.63 | 2.63 | | 5 |
| tie_pp_ns (last 2 us) | 2.33 | 2.30 | 2.33 | | 4.2 |
| swallows / swallow_miscount | 42 / 0 | 42 / 0 | 42 / 0 | | at least 10 / 0 |

Schematic at tt, `make loop CORNER=tt` on the integrated tree for the first two columns (the
first is this deck, 1,030 s of wall on a loaded machine), `signoff sim` of the same deck at
3.0 and 2.6 us for the others. The plot `doc/plots/lock_transient_tt.png` is of the first
column's run. A shorter run needs the logic to take up the FCW from its reset.

## Power bench

The power bench (`benches/power_bench.py`) runs the whole transistor loop locked at 700 MHz in
integer mode (N = 14), with the spine into 1 pF and OUT following ck. Its deck
`benches/power.sp` holds urbel_core's instances and wire loads with each block's vdd pin on a
branch of its own, sensed by a 0 V source, and a test holds that wiring to `urbel_core.sp` apart
from the supply nets. The filter has no supply pin, so its source sits in its ground return and
its figure is the power it takes from vctrl, a part of the pump's. The cell's vdd comes from
1.8 V through the package's 0.5 Ohm and 1 nH, and total_mw is the mean of v(vdd) i into the
cell's pin.

The ratio word is held at 14 by static levels through the logic's six kit buffers. In integer
mode the fb-domain logic holds ndiv at N_int and makes no request, so Icarus would add its reset
and start-up cycles and nothing else. The buffers sit on a supply of their own outside the
package, and their power is printed apart (buffers_mw) and not counted.

The run starts as the agree bench does: the analog blocks' operating point without the dividers,
with vctrl and the filter's C1 node at the lock point (0.582 V) on band 6 and trim 4, the codes
of the jitter bench at 700 MHz. A 60 ns run finds fb's first edges, and REF then crosses half
supply with each of them, so the loop starts in phase. The window opens on the first REF edge
after 80 ns and holds five reference cycles. The bench fails unless ck is within 1,000 ppm of
700 MHz there (least squares over the window's edges) and every fb edge within 1 ns of its REF
edge.

The cell's own decoupling is what the blocks hold between vdd and vss, 4.9 pF at 50 MHz and
3.9 pF at 1 GHz (ac analysis of this deck at its operating point at tt, one run). Of this 1.8 pF
is the ring's MIM decoupling, and the rest is the blocks' junctions and gates.

| block | power (mW) | budget (mW) |
|---|---|---|
| bias | 0.077 | 0.6 with pfd and cp |
| pfd | 0.018 | |
| cp | 0.162 | |
| lf (from vctrl) | 0.000 | |
| ring | 3.746 | 3.8 |
| mmd | 0.113 | 1.5 |
| div2 | 0.028 | 0.8 with sel |
| sel | 0.139 | |
| spine | 2.944 | 3.3 |
| total_mw, into the cell's pin | 7.228 | 10.0 (row: at most 14) |
| the logic's buffers, not counted | 0.000 | |

| figure | tt |
|---|---|
| ck_freq_error_ppm / phase_window_ns (window of 100 ns from 88.3 ns) | -84.4 / 0.008 |
| vctrl_v (window mean) | 0.5814 |
| vdd_mean_v | 1.798 |
| vdd_ripple_mv (50 MHz at the cell) | 0.0218 |
| push_mhz_per_v (band 6 at 0.582 V, 10 mV on vdd) | 326.2 |
| supply_spur_dbc | -83.0 |

Drawn ring, the other blocks as schematics, one `signoff sim signoff/urbel.toml power --corner tt`
run (not a CI run). The ring in the locked loop takes 3.75 mW, within its 3.8 mW. The vco
bench's 5.13 mW at 697 MHz is its sweep point nearest 700 MHz, which lies on another band and
vctrl than the loop's lock point, since band 6 reaches 700 MHz at 0.58 V, between the sweep's
0.45 and 0.625 V. The spine's 2.94 mW is mostly the 1 pF load (2.27 mW at 700 MHz and 1.8 V).

The ripple is tabled as the 50 MHz component of vdd at the cell over the five reference cycles,
read through a Hann window. The spur is 20 log10(push A / (2 fref)), with the push measured
beside the loop in a 61 ns run of the ring alone on band 6 at the lock point. That run uses the
fits' ck loads and 10 mV of 50 MHz on the ring's own vdd, and the push is a least-squares fit of
ck's period-by-period frequency to a line and the tone over 20 to 60 ns. Its 326 MHz/V lies
above the vco bench's 261 MHz/V, which is read on band 4 at 0.8 V. The 50 MHz component is
small, since only the pfd, the pump and the mmd's slower cells work at the reference rate
(37 uA at 50 MHz in the package current).

Most of the supply's swing is at ck's harmonics. vdd at the cell runs from 1.677 to 1.966 V,
with 11.7, 35.4, 80.1 and 40.4 mV at 0.7, 1.4, 2.1 and 2.8 GHz, because the cell's 4 pF and the
package's 1 nH resonate near 2.5 GHz (the same run's waveform). Components at ck's own
harmonics move every ck edge alike. Those at 650 and 750 MHz (0.10 and 0.13 mV) can reach the
reference offset through the ring's impulse sensitivity, which this bench does not measure. No
row bounds the swing, and its peak lies above the 1.89 V of the supply's tolerance.

The bench took 363 s of CPU and 332 s of wall on a shared machine, with r at 58 s before and
after it (6.3 r and 5.7 r). Of the CPU, 88 s went to the 60 ns first-edges run, 234 s to the
200 ns locked run and 30 s to the push run. A second run gave the same figures in 333 s and
296 s while r moved from 45 to 38 s (7.3 to 8.8 r of CPU), so the cost in r is known to about
20 % on this machine. Its 20 min time-out is 2 min for each of 10 r of wall.

## Output-stage bench

The output-stage bench (`benches/out_bench.py`, its deck `benches/out/out.sp`) judges the
swallow_pulse row. div2, sel and the spine run into 1 pF on their schematics with the core's
wire loads, and the mmd stands on ck as its first cell's 12 fF of input, as in the output-stage
fit. ck comes from a stand-in for the ring's output stage: a pulse source through 1 kOhm into ya
(10 fF, the drawn ring's ya wiring with its drivers' drains), then two kit inverters sized as
the ring's buffer and its ck driver. req and oen come through 500 Ohm and 10 fF each.

Every corner and sample makes two ngspice runs, at 749 and 405 MHz, one after the other, since
signoff runs the samples side by side. Each run holds a short calibration and then one case at
each duty extreme. The calibration sets the source's pulse width so that ck's high time at
vdd/2 is the first case's, and the second case takes it shifted by the duties' difference. The bench fails if ck's measured duty lies more
than 0.3 points off its case's. The extremes are the wider of the plan's 4 % and the drawn
ring's duty error at the corner, since the vco bench does not measure duty with mismatch yet.

| corner | ring's duty error (vco bench, drawn ring, CI run of 4d04a53, no mismatch) | ck's duty in the bench |
|---|---|---|
| tt | 5.3 % | 44.7 and 55.3 % |
| slow | 3.5 % | 46 and 54 % |
| fast | 6.5 % | 43.5 and 56.5 % |

A case runs for 63 ck periods at 749 MHz and 71 at 405 MHz:

- oen rises at 3 periods, then falls and rises three times (falls from 9 periods on, 8.67
  apart, each low for 2.33, so o1 takes it at one slot or two). The six edges step by a third of
  a period across a ck2 period, and one request toggle lies near each of three of them.
- Six periods after the last rise, six request toggles 4.33 periods apart step by a third of a
  period across a whole ck2 period. They are closer than REF issues them (5.8 ns at 749 MHz,
  10.7 ns at 405 MHz), two or three slots apart, so each swallow still has a slot of its own.
- At 405 MHz a seventh toggle follows the sixth by one REF period (20 ns), the closest pair that
  the logic issues.

Every figure comes from edge times read from the waveform (`meas/pulses.py`, and the swallow
count of `meas/loop.py`).

| figure | meaning |
|---|---|
| `min_pulse_pct` | the row's figure: `least_pulse_pct`, or 0 when any case miscounts its swallows |
| `least_pulse_pct` | least high or low time at OUT over the four cases, as a share of the 749 MHz period |
| `least_pulse_fck_mhz`, `least_pulse_duty_pct` | the case it lies in; the log names the event before it |
| `swallows`, `toggles` | swallows at OUT during the request sweeps and toggles at sel's req pin there, over the four cases |
| `swallow_error` | the sum over the cases of the difference between swallows and toggles, taken positive |
| `oen_on_min_ck`, `oen_on_max_ck` | from oen's rise at sel's pin to the end of OUT's stop (its first rise after the start), in ck periods |
| `oen_off_min_ck`, `oen_off_max_ck` | from oen's fall at sel's pin to the start of OUT's stop (its last fall), in ck periods |
| `pulse_F_D_pct`, `duty_F_D_pct`, `swallows_F_D`, `toggles_F_D` | the same for each case (F the frequency, D `lo` or `hi`) |

The judged window runs from before OUT starts to the end of the run, so the least pulse is
taken over every pulse next to a swallow or an oen edge and over the plain periods between
them. It can only read lower than a pulse taken around the swallows alone. A swallow that is
lost or doubled leaves OUT a whole period off its count, which no pulse width shows, so
`min_pulse_pct` then reads 0. We chose this over a goal because the locked row is judged at every
corner and every sample, and a miscount then fails exactly the row, corner and sample where it
happened, with the counts printed beside it.

The samples' mismatch was checked once, on samples 1 and 2 of the tt run below. Their run
headers carry `MC_MM_SWITCH=1` with seeds 1 and 2, and the calibrated pulse width at 749 MHz,
which takes off the stand-in drive's own skew, came out at 524.8 and 529.4 ps against 529.3 ps
in a run without mismatch (`python3 benches/out_bench.py --corner tt`). The drive's inverters
thus moved by 4.6 ps between the seeds, and the least pulse moved from 42.52 to 43.43 %.

### Results

Schematic of div2, sel and spine with estimated wire loads, 10 mismatch samples a corner, one
run a corner: `signoff sim signoff/urbel.toml out --corner C -j 3`, and for fast-hot (ff,
125 C, 1.71 V, res and cap low) and slow-cold (ss, -40 C, 1.71 V, res and cap high) the same
with `--at temp=125 --at vdd=1.71` on fast and `--at temp=-40 --at vdd=1.71` on slow. These two
are not sign-off corners and take the duty extremes of fast and slow.

| corner | least pulse | where (sample) | least pulse over the samples | swallows / toggles, each sample | oen acts after (rise / fall, ck periods) |
|---|---|---|---|---|---|
| tt | 41.71 % | 749 MHz, 55.3 %, a low time (10) | 41.71 to 43.64 % | 26 / 26 | 2.93-4.51 / 2.15-4.27 |
| slow | 42.65 % | 749 MHz, 54 %, a low time (10) | 42.65 to 46.02 % | 26 / 26 | 3.00-4.65 / 2.21-4.14 |
| fast | 41.45 % | 749 MHz, 56.5 %, a low time (10) | 41.45 to 42.85 % | 26 / 26 | 2.86-4.39 / 2.28-4.15 |
| fast-hot | 40.44 % | 749 MHz, 56.5 %, a low time (10) | 40.44 to 42.35 % | 26 / 26 | 2.91-4.49 / 2.16-4.24 |
| slow-cold | 42.17 % | 749 MHz, 54 %, a low time (10) | 42.17 to 45.11 % | 26 / 26 | 2.99-4.66 / 2.21-4.13 |

The row is met at its three corners in every sample. The least pulse lies at 749 MHz and the
high duty extreme everywhere, in the low time of a plain period, where ck's own low time is
shortened by 2 to 4 points in the worst sample on its way through the selector and the spine
(their rising path is the faster). Over all 200 cases, a pulse within two of a swallow or an
oen stop is at most 0.44 points of its case's period shorter than the least plain pulse of the
same level, which is about the scatter that the step ceiling leaves (a ceiling of an 80th of
the period read the plain low times up to 0.4 points longer than one of a 40th). Fast-hot
keeps 0.44 points of margin.

The selector's dynamic nodes (r1, r2, o1 and the flops' inner nodes) show no effect in these
runs. Every toggle was swallowed once in every sample at all five corners, including fast-hot,
where leakage is highest, and oen acted 2.1 to 4.7 ck periods after its edge throughout. At
405 MHz these nodes hold for up to 3.7 ns. The runs do not reach 380 MHz (3.9 ns) or a stopped
ck, so the pending row `sel-static` stands.

The cost of one run, each alone on an idle machine with r at 24.6 s (`make speed`), was 24 s
of CPU and 23 s of wall at tt (0.98 r), 21 s and 21 s at slow (0.85 r) and 32 s and 31 s at
fast (1.3 r), with `python3 benches/out_bench.py --corner C`, which runs without mismatch. At
fast the operating points and the time points take more Newton iterations (design failures).
Three runs side by side in the runs above took 19 to 34 s of CPU each. The row's 30 runs thus
add about 31 r of CPU to CI. The time-out of 10 minutes is more than 2 minutes for each r of
the longest wall seen (36 s, 1.5 r).

Three slips of the selector were run on a copy, without mismatch. With oen acting through one
flop (o2 taken from o1 through an inverter) the bench reads `oen_on_min_ck` 0.94 and
`oen_off_min_ck` 0.37 at tt against 2.93 and 2.37 without the slip, with every pulse and count
as before, so only the delays show it, and no row or goal judges them. With the x flop clocked
by ck in place of the slot clock, a high time next to a swallow fell to 42.65 % at tt (45.97 %
without the slip) and a low time to 41.91 % at fast (42.34 %). With the mux taking ck in place
of ckd no figure moved outside the runs' scatter. The row catches neither of the last two.

## Ring layout
The whole ring is drawn by one Magic Tcl script, `layout/ring.tcl`, as the cell `ring` with its
subcells. Every device kind and size is drawn once by the kit's generator in a cell of its own
and placed and wired by hand; the sizes stand in one table at the script's top, the bank units'
MIM sides and the pull-up's length beside it. `make layout` writes `build/layout/ring.mag` with
its subcells, `ring.gds` and the capacitance-only extraction `ring.spice`, and prints Magic's DRC
count, the area and the wire added on each ring link. Magic's full rules are checked on a
flattened copy.

Four stage cells (`ring_stage1` to `ring_stage4`) share one outline of 46.9 x 37.0 um and one set
of track heights, so they abut whatever units they carry. Stage 1 carries units 7 and 1, stage 2
units 6 and 2, stage 3 units 5 and 3, stage 4 unit 4 alone; the larger unit stands beside the
pfet row and the smaller beside the nfet row. From the top, a stage holds the vdd rail with its
n-well ties, the pfet starver, the four small pfets, the signal tracks (`xa`, `xb` in from the
west, `oa`, `ob` out to the east on metal2, 1.2 um apart), the four small nfets, the nfet
starver, the vss rail with its substrate ties and the switches' gate lines. Side a is on the
left and side b mirrored on the right. Each side's MIMs stand in a column beside the rows, each
over its switch, with the vss and gate risers beyond and the pull-ups outermost.

Each unit's lower plate has its own pull-up, `sky130_fd_pr__res_xhigh_po_0p35` of l 40 drawn as
two legs of l 20 in series. The legs stand outside the n-well, so their body is the substrate
(vss). Both ends sit at the top: one goes straight up to the vdd rail, the other takes the plate
node on metal3 from the switch's drain. `gn` crosses the legs on metal2, since on metal1 it
shorted their lower links (design failures).

The stages stand in two rows, 1 and 2 on top and 4 and 3 below, mirrored, on a row pitch of
41.1 um with a 5 um gap between the columns. Each row's link (1 to 2, 3 to 4) crosses the gap and
climbs two tracks on metal3. The link from 2 to 3 runs down the block's east side and the crossed
link from 4 back to 1 down the west side, each pair on metal3 1.6 um apart. The output stage's
inputs hang off the lower ends of the west pair.

| link | metal beyond the stages' own tracks (um) |
|---|---|
| 1 to 2, 3 to 4 | 7.4 each side |
| 2 to 3 (a / b) | 40.7 / 43.9 |
| 4 to 1 (ra4 / rb4) | 44.3 / 49.9 |

Beyond the side links stand the vdd and vss straps on metal4, tied to every rail through via
stacks. The decode is drawn as two strips east of the straps, and the output stage as one strip
west of them. A strip is a row of pfets over a channel of metal3 tracks over a row of nfets,
every device in a column of its own; each terminal drops on metal2 to its net's track, and vdd
and vss terminals run on metal1 to the rails. The upper decode strip holds on7, on1, on6 and on2
on its top tracks, level with the gate line channel under the upper row, and the lower strip
holds on5, on3 and on4 for the lower row; each stage's gate risers drop into the channel, which
runs east under the row to its strip. `b0` to `b2` join between the two strips east of them.
The output stage's `ck` leaves its strip to the west.

The bias part is the cell `ring_bias` under the block. `gp` and `gn` rise from it on metal4
through the middle gap and reach each row's metal1 (`gp`) and metal2 (`gn`) lines there, so both
rows see the same path; they cross the ring's tracks only at right angles. The bias cell's vdd
and vss straps run out past its east edge, up on metal2 and onto metal5 buses out to the
straps.

| port | where | layer |
|---|---|---|
| vdd, vss | buses over the bias cell | metal5 |
| vctrl, ib | stubs on the bias cell's top edge | the bias cell's port layer |
| b0, b1, b2 | joins east of the decode strips | metal2 |
| ck | west end of the output stage | metal3 |

With the bias cell (159.7 x 76.1 um at the jitter rework's sizes) the ring is 168.4 x 174.5 um, 29,386 um² as `signoff run
signoff/ring.toml` reads it. That run passed DRC with the kit's KLayout deck and Magic's full
rules, and LVS with 178 devices and 8 ports matched (parallel fingers, the pull-ups' legs and the
bias filter's segments merged), and wrote the capacitance-only extraction that the benches are to
simulate.

In the Magic that drew and checked the ring, the poly resistors came out of the extraction as
plain poly, so `make layout` extracts in a second Magic.

| node | wiring (fF) | largest parts (fF) |
|---|---|---|
| ra1, rb1 | 25.0, 24.3 | u7 5.3, the other side 3.7, vss 3.7 |
| ra2, rb2 | 27.4, 27.9 | the other side 5.3, u6 4.6, vss 4.4 to 5.7 |
| ra3, rb3 | 24.2, 23.6 | u5 4.1, the other side 3.9, vss 3.8 |
| ra4, rb4 (with the output stage's inputs) | 26.4, 27.2 | the other side 6.4, vss 5.4 to 5.6, u4 3.5 |
| tp, tn (each stage) | 55.8, 20.4 | vdd 40.2 and gp 10.0; gn 9.7 and vss 7.4 |
| plate nodes, units 1 to 7 | 10.4 to 15.4 | vss 4.7 to 5.9, the stage's output 2.3 to 5.3 |

Each figure is the node's total capacitance to all other nets in the extraction of `make layout`
(Magic, capacitance only), with the bias cell. The ring nodes carry 24 to 28 fF of drawn wiring, where the schematic
had about 24 fF a node (one stage's extraction and 4 fF for the link). The side links add about
3 fF and their pairs' coupling 1.5 fF over the middle links. The
plate nodes carry 10 to 15 fF against the 6.5 to 11.4 fF once estimated, mostly from the wire to
the pull-up.

The single stage drawn before the whole ring (the cell `ring_stage`, 36.9 x 37.0 um without
pull-ups) slowed the ring to 0.73 of its bare schematic in band 4 and 0.61 in band 7 at tt, in a
factor deck of four schematic stages carrying that stage's extracted capacitors against four
bare stages.

The whole drawn ring runs at 0.47 to 0.81 of its bare schematic (the schematic with no wire
load at all), its lowest bands slowed least. Frequency of the drawn ring over the bare schematic
at 0.45 V / 1.15 V, from the vco bench in the fresh-clone CI run of commit 4d04a53 (drawn ring)
and one `signoff sim ... vco --schematic` run a corner of the same tree:

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.79 / 0.80 | 0.76 / 0.77 | 0.74 / 0.74 | 0.68 / 0.69 | 0.65 / 0.65 | 0.62 / 0.62 | 0.58 / 0.58 | 0.49 / 0.52 |
| slow | 0.81 / 0.81 | 0.79 / 0.78 | 0.77 / 0.75 | 0.70 / 0.71 | 0.68 / 0.67 | 0.65 / 0.63 | 0.59 / 0.59 | 0.51 / 0.53 |
| fast | 0.77 / 0.76 | 0.74 / 0.73 | 0.71 / 0.70 | 0.66 / 0.65 | 0.62 / 0.62 | 0.58 / 0.59 | 0.54 / 0.55 | 0.47 / 0.49 |

| figure | tt | slow | fast |
|---|---|---|---|
| fmin_mhz: schematic with estimated loads / drawn ring / bare schematic | 240.9 / 223.6 / 282.5 | 189.3 / 176.4 / 218.6 | 316.6 / 290.5 / 376.3 |
| fmax_mhz: the same | 1044.0 / 1058.1 / 2019.8 | 825.6 / 830.5 / 1555.9 | 1366.3 / 1340.1 / 2712.4 |
| overlap_min_pct: the same | 24.9 / 23.8 / 4.1 | 16.5 / 14.5 / -1.2 | 40.7 / 37.9 / 17.6 |

The first column of each cell is the README's earlier CI run (commit 75b5e35, before the
pull-ups and the bias rework). The bank was fitted on the loaded nodes, so the bare schematic's
bands no longer overlap at tt and slow. The drawn ring's loads come out close to the estimates
that the schematic carried, and the top band at slow keeps 10.9 % over 749 MHz.

### The drawn ring in the benches
`make ring-netlist` runs `signoff extract signoff/ring.toml ring`, which matches Magic's flat
extraction to the schematic and names its nets as the schematic does (a stage's inner net x1/tn
becomes x1_tn), and `tools/merge_fingers.py` then merges each device's fingers into one instance
with m=. Magic gives every finger a transistor of its own, 549 in all, where the merged netlist
holds 117, so without the merge each time step would evaluate about four times the ring's
devices. `signoff/urbel.toml` names the merged netlist as the ring's extraction, so every bench
and fault simulates it; the fits outside signoff (`make model FIT=1`, `make model-params`,
`make crossings`) read it too.

The noise fits take the ring's devices and their nets from the schematic and run the kicks and
the DC checks on the drawn ring's nets. The bias chain's `.noise` holds gp and gn at their mean,
so it runs on the schematic ring: the wiring capacitance that extraction adds does not reach the
Norton currents into those gates.

The fits' tuning and pole decks load ck with the mmd's first 2/3 cell, whose output carries the
second cell's clock (25 fF), in place of the whole mmd. At tt band 4's table moved by at most
0.04 % against the whole mmd, and the run took 0.4 of the CPU time (fits alone, schematic ring
before the layout). A deck bench is given only the cells that it names, so the vco bench keeps
the whole mmd.

## Logic place and route
The logic (`urbel_ctrl` with the fb domain) is placed and routed by the stock OpenROAD flow
scripts at `$FLOW_HOME` on sky130hd. `logic/config.mk` and `logic/urbel_ctrl.sdc` are its design
configuration, and `logic/pnr.sh` runs the flow in a work folder (`build/pnr` for `make pnr`, the
run folder for the pnr bench) as far as the routed, filled and extracted design (`6_final.odb`
and `6_final.spef`). The GDS is not streamed. `logic/pnr_sta.tcl` then loads one Liberty corner
at a time with the SDC and the flow's parasitics, and `tools/pnr_figures.py` reads its reports.

Synthesis is the flow's own. With `SYNTH_ARGS = -noabc` its script keeps Yosys's adders and its
default Kogge-Stone map, then runs extract_fa with the platform's adder cells (`ADDER_MAP_FILE`)
and ABC's speed script (`ABC_AREA = 0`), the steps of `make logic`. ABC aims at 9,500 ps through
`ABC_CLOCK_PERIOD_IN_PS`, since the flow would otherwise take the SDC's first period (20, in ns)
as picoseconds.

| setting | value | reason |
|---|---|---|
| `CORNERS` | slow fast | `ss_100C_1v60` and `ff_n40C_1v95` of the kit's Liberty, repaired together |
| derate | 5 %, early and late | set in the SDC, so the flow repairs with it |
| `HOLD_SLACK_MARGIN` | 0.1 ns | |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.55 | |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `_DETAIL_PLACEMENT` | 1, 1 | pin access and the router's cost |
| `DONT_USE_CELLS` | the platform's list and `a222oi_1` | stubborn router violations at its inner pins |
| `NUM_CORES` | 2 | the machine is shared with the simulation benches |

The SDC declares each crossing as the logic builds it. Only a synchroniser's first flop is freed
from timing; the words that pass one flop keep a bound.

| crossing | path | constraint |
|---|---|---|
| reset release | `rst_n` to the three reset synchronisers | false path |
| mode, spread, dssc | REF to `u_fbdom.control_0` | false path to the first flop |
| count window, acknowledge | REF to `u_count.win_sync[0]`, `ack_sync[0]` | false path to the first flop |
| frozen flag, activity, triangle minimum | fb to `u_count.frozen_sync[0]`, `activity_sync[0]`, `u_regs.tri_min_sync[0]` | false path to the first flop |
| carrier, triangle step and half period, lag | REF to `u_fbdom.carrier`, `step_in`, `half_in`, `lag_in` | 9.5 ns without clock latency, no hold |
| window count | fb to `u_count.count` | 20 ns without clock latency, no hold |
| request toggle | fb to `req_fall` (REF's falling edge) | 4 ns without clock latency, no hold |

The register port and the REF-domain outputs have 4 ns of the REF period outside the block (0 ns
for hold). ndiv must settle between 0.3 ns after fb and 1 ns before its next edge, which covers the
mmd's counted window (mmd notes, word timing). Inputs are driven by `buf_2`, and every output is
loaded with 10 fF.

Routed slack (ns) from the pnr bench, `signoff sim signoff/urbel.toml pnr` on the tree that added
it, routed and extracted logic:

| path group | slow, setup | slow, hold | fast, setup | fast, hold |
|---|---|---|---|---|
| fb | +1.493 | +0.639 | +6.982 | +0.192 |
| clk_ref | +4.701 | +0.680 | +9.542 | +0.208 |
| reset release (recovery, removal) | +5.798 | +0.217 | +8.065 | +0.090 |
| bounded crossings | +2.779 | | +3.659 | |

The worst setup is fb at slow, against +2.29 ns mapped without wires or clock tree in
`make logic`. The reset release nets, at -22.4 ns of recovery before buffering, are buffered by
the flow's repair and read +5.80 ns. The worst hold is the reset release's removal at fast.

The routed block has no router violations, unrouted nets or antenna violations. It holds 8,098
logic cells (1,282 flops, 193 hold delay cells) in 87,535 um² of cell area, 46 % of the core, on
a die of 439 by 439 um. The bench took 823 s of wall and 1,460 CPU-s (30.5 r and 54 r at
r = 27.0 s), of which detailed routing 1,068 CPU-s: the router leaves about four nets over the
antenna rule, and the flow's repair then runs pin access and the router again.

The flow extracts its parasitics once with its own rules, so both corners read the same wires;
the kit's high and low RC corners are not applied.
