# Design failures

Each entry: what failed, its cause, and the fix. Newest last.

## Bias: beta multiplier ran too hot
The first cut (W/L 0.5, one resistor unit) ran 28 uA a branch: 0.137 mW at tt and 0.177 mW at
fast, over the 0.15 mW budget. Cause: the 1/(mu (W/L) R^2) estimate ignored the short-channel
Vgs. Fix: W/L 2 and two resistor units (2 uA); the outputs now come from an amplifier that holds
a fraction of vdd across eight units of R1's own resistor (V/R form).

## Pump: the clamp rang
An amplifier-driven shunt alone chased each up pulse and vctrl rang between 1.20 and 1.37 V at
tt. Cause: its gate had to swing about 1 V from a 2 uA tail while a pulse's R1 drop lifts vctrl
at 50 mV/ns. Fix: 0.5 pF on the shunt gate and an 8 uA tail; the peak is 1.28 V at tt.

## Pump: a pulse-blocking flag made a relaxation oscillator
Blocking up pulses from a clamp flag oscillated between 1.07 and 1.49 V: the flag lagged and the
still-on shunt dragged vctrl down. Fix: the flag was dropped; the shunt alone clamps.

## Logic: N_int delay line one stage short
urbel_mash first delayed the integer part by two flops, one edge out of step with the fraction.
Found by checking the pipeline on paper; fixed to three flops. The Icarus bench's latency and mean
checks cover it.

## Bring-up loop: the divider stopped after one fb edge
In the behavioural loop the divider gave one fb edge and stopped; the filter ran to 5.8 V.
Cause: d_cosim runs the Verilog only on an input event, so a reset that is low from t = 0 never
reached the flops and they stayed unknown. Fix: rst_n starts high and falls at 1 ns in every
deck with d_cosim.

## Bring-up loop: time reversal in d_cosim
With the transistor pfd, cp and lf swapped in, ngspice reported "time reversal ... in Icarus Shim
VPI" 262 times (a voided run under signoff). Cause: delays inside the Verilog (#1.5 on ndiv, #0.2
in the behavioural pfd's reset) let Icarus schedule events ahead of the analog time, which
d_cosim cannot roll back when the analog step is rejected. Fix: no delays inside the co-simulated
Verilog; the behavioural pfd moved to XSPICE flip-flops and an AND gate with a 200 ps delay in the
deck, and output delays stay in the d_cosim and bridge parameters.

## Whole loop: 83 ms a time step
The first 20 ns whole-transistor run took 83 ms a step (1171 steps, 97 s) and 93 s for the
operating point. Causes: ngspice's default sparse solver, and trtol dropped to 1 because XSPICE
devices are present, which cut the step to 17 ps on average. Fix: `.option klu xtrtol=7` (43 ms
a step with the machine loaded, steps near the 30 ps ceiling). The circuit's size (about 900
MOSFETs, mostly in mmd and sel) sets the rest.

## Whole loop: the filter pumped down before the first reference edge
The mmd has no reset and runs from power-up, so fb edges came before the first REF edge; the pfd
held dn high until a REF edge came and vctrl fell from 0.91 to 0.52 V in 20 ns. With the logic
held in reset until 100 ns the loop would also lock first at N = 12 and then step by 3.5 %.
Fix: the logic's reset is released at 5 ns, so the MASH acts from the start, and the first REF
edge comes 1 ns after the first fb edge (measured on the deck).

## Ring: internal nodes named like the band ports
The ring's internal nodes were first named b1 and b2, the names of two band-bit ports, which
shorted the band bits onto the ring. Fix: the ring nodes are named ra*/rb*; the decoder's inputs
were checked at the operating point after the rename.

## Ring: level shifter lost to body effect
The level-shifter pfet had its body at vdd; body effect raised its Vsg to 0.63 V and squeezed
the V-to-I's headroom. Fix: body tied to source.

## Ring: follower out of saturation at the top of the window
An lvt nfet follower into an lvt pfet diode left the follower's source above its drain near
vctrl = 1.15 V. Fix: a regular-Vt follower and a wide diode.

## Ring: too slow at twice minimum length
Regular pfets (|Vt| near 1 V) at twice the minimum length gave about 200 MHz with slow edge
tails. Fix: minimum-length main devices and lvt cross-coupled pfets; the plan's 2x L does not
reach the range here.

## Ring: oversized starvers did not starve
With large starvers the tail nodes sat near the rails, stored charge fed each edge unstarved, and
f moved only 1.04 to 1.2 times over the window. Fix: a short-L nfet starver sets the current and
the pfet starver only bounds it.

## Ring: wire loads cut the top frequency
Adding the estimated wire loads cut the top frequency by 23 % (slow fmax 747 MHz, under 749).
Fix: 2.75 times the starving current and a larger bank, so the top band reaches 965 MHz at slow.

## Ring: equal-ratio bank units left too little overlap at the top
Equal-ratio units gave only 14.3 % overlap in the top pair at slow and cold, because the period
has a fixed part T0 (1/f = a/I + T0, T0 about 0.4 ns). Fix: units growing 1.25 times a step.

## Ring bench: a transient too short for the slowest band
The vco bench's transient was sized for 300 MHz; at slow the lowest band runs at 187 MHz, the
measure failed and the run was voided. Fix: a 150 MHz starting guess and a 0.7 margin on the
transient length.

## pfd: reset delay too long
Five long-channel inverters in the reset path gave a 730 ps least pulse. Fix: a NAND and three
minimum-length inverters, 282 ps at tt (400 ps slow, 214 ps fast).

## mmd: chain length switched by plain OR gates
In a cycle model, switching the chain length with OR gates on mod-in went wrong at any load point
(36 bad ratio pairs within 4..18): the cycle in flight ends by the next mod propagation, which
already uses the new length, and unused cells run at an arbitrary phase. Fix: unused cells held
with their output high, the cut-off delayed until the cut cell's mod-out rises, and two ratio
banks. Cost: latency p = 2 instead of 1 (the logic's P follows).

## mmd: one bank loaded one ck period after fb
At 749 MHz that load came about 1.3 ns after fb, inside the logic's 1-3 ns change time. Fix:
bank A takes the word on fb's own rising edge, bank B the decoded word one ck period later.

## mmd: multi-bit word mixed at the edge of the setup window
A word change landing 0.32 to 0.14 ns before an fb edge can be read mixed (11 to 12 reads as 15,
15 to 16 as 31): bank A's flip-flops set up faster for rising data. Not fixed: the stated window
is from 0.05 ns after fb to 0.35 ns before the next fb edge, and the logic changes the word 1 to
3 ns after fb, at least 0.95 ns inside it.

## mmd bench: operating point at the fast corner
The operating point failed at the fast corner (gmin and source stepping). Fix: the bench ramps
its supplies from zero over 2 ns and starts the transient from zero.

## sel: request path missed setup at slow (open in the committed cut)
On its block bench at slow, 749 MHz, ck high 46 %, the committed selector's path from ck2 into
the request/acknowledge logic missed setup: the acknowledge count stopped and out gave 64
swallows for 15 toggles; its selects also settled late after the wire loads were added. A later
cut (a flop samples not-ck2 a cycle ahead; registered selects with stronger clock drivers) met
every block run, but it came after the whole-loop run and has not been run in the loop, so it
is not committed yet.

## Logic: first-cut TIE path missed 9.5 ns by 3.56 ns
The compare, the saturation and a 26-bit add sat in one fb cycle (OpenSTA at ss_100C_1v60 with
5 % derate, before layout). Fix: the register holds TIE less the lag less one period, so the
decision is its sign bit, and both addends are registered ahead. A second pass moved the lag's
direction choice one stage earlier. fb setup slack is now +3.0 ns.

## Logic: integer ndiv late and wrong near a triangle peak
Integer ndiv first came on the fourth fb edge after entry, because the two-sample agreement on
the control bits adds a cycle; and entered near a 7 % peak on 12.75 it read 13 for one cycle,
because it was taken from the word. Fix: the MASH takes its mode from the filter's next state,
and integer ndiv comes from the carrier's integer part.

## Logic: a signed port in the mapped netlist
OpenSTA and OpenROAD refuse a `signed` port (STA-0171 on `lag`). Fix: the synthesis script
strips `signed` after writing the netlist of `urbel_fbdom`; in `urbel_ctrl` the port is internal.

## Logic: the seeded MASH is not white at 0.25 and 0.125
Octave averages lie 8 dB above and 9 dB below the shape at these fractions, so an octave limit
would fail a correct modulator. The idle-tone check therefore limits the highest single bin.

## Logic: a restarted count window kept counting
A start while the window was open left it high, so the fb side never saw a new opening and read
96 counts for 41.6. Fix: every window is preceded by 8 REF cycles with the window low.

## Logic: lock detector too coarse
With 32 +- 1 per window, lock was flagged with the ring 2.8 % off (a dead pump at VMID). Fix:
four windows must also sum to 128 +- 1, and the window moves on REF's falling edge so a locked
count is exact.

## Logic: band-search comparisons too slow
The multiply and compare chain left +1.7 ns at 20 ns at ss_100C_1v60. Fix: the comparisons are
registered, since the count is steady three cycles before the window ends. Slack is now +8 ns.

## Logic: a 600 MHz carrier never spread
The sequencer took a zero fraction as integer mode, so the spread never started at exactly
600 MHz, the carrier of the MTIE and peak-drop rows. Found by the loop model. Fix: integer mode
comes from CTRL[3] alone.

## Logic: requests one cycle late after the REF retiming
With the accumulator aligned to the divider's latency alone, the model's MTIE at 600 MHz, 7 % was
4.85 ns and fell as the divider's latency was raised, the sign of a late request. Cause: the
retiming onto REF and the selector add about a REF cycle. Fix: the accumulator runs two cycles
ahead (model: 4.85, 3.58 and 3.42 ns for a lead of 0, 1 and 2).

## Model: register writes lost after reset
Writes right after reset release were lost, because the REF domain leaves reset through two
flops, so the first hop locked at the default 600 MHz instead of 380 MHz. Fix: the model waits
four REF cycles before writing and checks cfg_err after configuring.

## Model: divider word one cycle off, ring edges skipped
p = 1 and p = 2 behaved the same, and the edge recorder dropped the ring edge that ends each
divider cycle (a relock read -83,000 ppm). Both fixed, each with a test that fails on the old code.

## Model: Kvco taken at the wrong voltage
The gain was read at the instantaneous vctrl, which carries up to 125 mV of pump ripple on C2
with the MASH, and the bandwidth read 3.0 MHz. Fix: the C1 voltage is the operating point.

## Measures: the 29.2 dB peak drop is the mean line, not the highest
For an ideal triangle 10 log(delta f / F) is the mean line level; the highest line is 3.1 dB
above it, because the rising and falling ramps interfere line by line. The test now holds the
mean line to 29.2 dB and the highest line to the exact Fourier series (26.10 dB). At the row's
100 kHz RBW an ideal 7 % up-spread falls by 22.9 dB, not the 26.2 dB of the first budget, so
2.9 dB are left for swallow and turn-round losses.

## Measures: averaging windows and edge pairing
Windows that included both ends of the record counted one phase of the modulation twice
(22.51 dB for 22.91 dB); each window now sits in the middle of its share. The highest grid
point could belong to a line 0.13 dB below the highest; every local maximum is now refined. A
REF edge whose fb edge falls after the end of a run paired with an fb edge 20 ns off; the reading
now stops half a REF period early.

## Bias: start-up pfet fatal at the slow corner
The start-up pull-up XMS1 (pfet w 0.42, l 20) stopped every slow-corner run that included the
bias block: the combined kit's ss model gives it a negative Pclm. The first loop's slow runs had
fed ib from an ideal source, so it was not seen until the vco bench and the fits took ib from the
bias block. Fix: w 0.55 at the same length; the block starts at tt, slow and fast.

## Noise estimate: starving gates read too early, tail kicks too large
Read four cycles after a kick, the pfet starving gate's sensitivity came out 25 % low, because
that gate settles in about three cycles; it is now read 16 cycles on and agrees with a DC check
within 0.2 %. A 1 fC kick into the 10 fF nfet tail is a 100 mV step, and kicks of both signs
disagreed by up to 56 %; 0.2 fC brings them within 10 %. A zero kick read 1.4e-3 rad because the
next kick came before the read edges; one more cycle between kicks and a check that refuses an
overlapping read fixed it.

## Divider banks: dynamic storage for a whole fb cycle

The first mmd kept the ratio word in two banks of TSPC flip-flops clocked at the fb rate. Their
stored lows rose to 0.5 V within a 29 ns cycle at ff, 125 C, 1.71 V (design review V4). The banks
are now static flip-flops whose slaves have keepers; only the masters hold dynamically, for the
2-3 ck periods that fb is high.

## Divider: back-to-back changes of chain length

A cycle-level model, run outside the project, of the first mmd's logic (Q, S and M flip-flops in each cell, hold with Q set,
extension flip-flops C1 and C2 on M2 and M3) counted constant words and single steps right, but
got 1471 of 20808 cycles wrong on modulator-like words (N_int + y, y from -3 to 4, random). It
fails where the chain length changes in two consecutive cycles, which the modulator does all the
time near N = 8 and N = 16. The transistor bench had only swept one step (11 to 12), so it did not
show. The new divider takes each cell's bit where M falls, holds a cut-off cell with Q = 0 and
M = 1, and reads the chain length from the same bank as the bits. The same model counts every
cycle of that test and of fully random words right, and the transistor bench now runs a 63-word
LFSR sequence with every kind of step.

## Divider and selector too large for the loop's simulation time

The first mmd (331 MOSFETs) and sel (369) made the whole loop 997 MOSFETs and a 4 us loop run
58 minutes (design review V3). The selector now clocks five TSPC flip-flops at every second ck
period (a slot, when ck and ck2 are both low) and needs no request count, since requests come at
least a REF period apart (100 MOSFETs). The divider drops the swallow flip-flop of each cell and
the extension flip-flops. The divider stays above its 200 budget (268), since two static
banks of five bits for p = 2 take 120 MOSFETs alone.

## vco bench: operating point with the dividers as load

With the mmd, div2 and sel on ck, the operating point at fast (-40 C) needed source stepping and
then a transient operating point, and each band point took minutes. The dividers' TSPC nodes have
no unique DC state. Their supply now rises in 0.5 ns at the start of each transient, so at the
operating point they are off.

## Divider banks: weak keeper and the loop's operating point

The first cut of the new banks held each slave with an always-on keeper of long channel (l = 1 um)
that the slave's transmission gate overdrove. The divider alone solved, with its slaves resting at
their trip point (0.69 V), but the whole loop's operating point failed gmin and source stepping and
was still in ngspice's transient operating point after 10 minutes. With the old mmd and the new
sel it solved at once, and a keeper of l = 0.5 um failed too. The keeper is now a minimum inverter
switched in by a transmission gate only while fb is low (two more MOSFETs a flip-flop), and the
loop's operating point solves by source stepping (about 6,500 iterations, as before).

## Fits: ring readings high, pump compliance, filter fit, mmd word change
The first tuning staircase opened each window 3 ns after a step, but the starving mirror's gate
settles with a 2.7 ns time constant, so band 7 at 0.80 V read 1001.5 against 990.6 MHz; the
settle is now 8 ns (14 ns below 0.5 V). Above 1.3 V the first compliance curve counted the clamp
shunt's current as the up source's; an idle sweep is now subtracted. A linearised least-squares
fit of the filter gave C1 = 14.8 pF with 7 % error; an iterative fit on relative admittance gives
16.03 pF with 0.8 %. The lean mmd's first cycle from power-up is 31 periods long, so the latency
run's word change moved from 65 to 120 ns.

## Fits: ngspice's notes split the echoed values
Under signoff at tt the pump deck's operating point took dynamic gmin stepping, and ngspice's
notes (on stderr) landed inside an echoed value line of the merged log, which the parser refused.
Fix: each run's stderr goes to its own file, and both are searched for errors.

## Agree: start-up pump pulse and the partial first divider cycle
The divider's first cycle from power-up is partial (fb at 5.04 ns, then 16.66 ns at tt), so REF
edges spaced 20 ns from 6 ns gave a 9 ns pump pulse and left 100 ps of error at the 0.8 us phase
step. Fix: a lone first REF edge 1 ns after the first fb edge and the regular train 1 ns after the
second; the agree bench finds both edges in a 60 ns run of the same deck at each corner (25 ns
held only one at slow).

## Loop bench: 2.6 us was not settled
The fb-domain logic takes up FCW 12.42 about 0.27 us after its reset, and the loop settles from
that step by about 1.2 us at tt, so a 2.6 us run read 353 and then 179 ppm over its last 2 us.
Fix: the run ends at 3.2 us.

## Whole loop: no operating point at the fast corner
At ff, -40 C, 1.89 V the whole loop's operating point failed gmin and source stepping, with the
band and filter preset or not, with or without the ring's stage 1 started apart, with more
stepping, and with the logic replaced by fixed sources, and ngspice fell back to its transient
operating point, which integrates the running ring for most of an hour. The analog blocks alone
(bias, pfd, pump, filter and ring) failed as well: more iterations did not help, and a 1 TOhm
shunt on every node (`rshunt=1e12`) let source stepping finish for them but not for the whole
loop, whose dividers have dynamic nodes with no unique DC state. A supply ramp from zero (uic),
as the fits use, left the bias block unstarted at fast for tens of nanoseconds (its start-up
pull-up charges 35 fF through a 20 um pfet) and the ring stopped. Fix: the agree bench finds the
analog blocks' operating point alone, with the filter held at its preset and the ring's first
stage apart, and starts the whole loop from it (uic, full supply); the dividers, output stage
and spine start from zero. A first cut left the supply node out of the initial conditions, so
the supply stepped from zero at the first step and lifted the ring's starving gate above the
rail through its decoupling capacitor; vdd is now in the set. KLU cannot set a node that only
voltage sources touch, so those nodes are left out. At fast the first whole runs from that
start pumped vctrl from 0.745 to 1.07 V in the first 40 ns, and the loop was still 0.36 ns off
at the phase step (phase step 25 % apart from the model): the pfd's reset loop had solved at
mid-rail (both flip-flop outputs at 0.95 V) and left with the up flip-flop set. Fix: both
flip-flops are held reset in the operating point and start reset.

## Agree: time to peak set by where the REF grid falls
The first agree runs read 14.8 % (tt) and 30.5 % (slow) on the phase step, almost all of it in
the time to peak: the phase error is sampled once a REF cycle, and the model's REF grid started
at 11 ns while the transistor run's follows its own first fb edges (17.6 ns at tt). Fix: the
bench reruns the model with the transistor run's REF grid (`--ref-start`), after which the same
runs give 1.0 % and 11.7 % on the phase step and 8.6 % and 12.6 % on the frequency step.

## vco bench: no step ceiling
The vco bench's transients had no step ceiling, so ngspice capped every step at the print step
(about 1/96 of a period), kept every node and ran 20 or more periods where 13 are read. Fix: a
ceiling of 1/50 period at 1.3 times the last point's frequency, 14 periods at 0.9 times it, `.save`
of what is read, and KLU: 10.7 to 5.3 CPU-min at tt, frequencies within 0.1 %. The +10 % ib run
and its reference point had run with different steps, which put df/dib 6 % high (0.0622 against
the fit's 0.0598); with the same length and ceiling it reads 0.0588.

## Fits: parallel runs inside a bench
fit_blocks ran three ngspice at once and fit_noise two, inside benches that signoff already runs
side by side, so CI ran about twenty ngspice on eight cores and the loop bench took 46 min instead
of 20. Both fits now run one deck at a time, through one template filler and one runner. The
noise fit's DC checks ran 100 cycles where the frequency shift is steady within 5; they run 20
to 40.

## Crossings script: a half-written header
Both tasks of a corner wrote its header at once, and the block fits read a half-written
`header.spice` and failed within a second. Fix: each corner's header and netlist are written
once, before the tasks start.

## Divider banks: shared keeper rails
A first cut of the leaner banks let each bank's five keepers share one clocked switch to each
rail (252 MOSFETs). While the rails were off, a slave being written met the other slaves through
two keepers and the floating rail, and the mmd bench counted 31 for most of the sequence at tt
and slow. With keepers of l = 1 um the banks wrote and the bench passed at three corners, but the
whole loop's operating point failed source stepping at tt again, as with l = 0.5 um. Fix: no
shared rails; bank A is kept through bank B's master and bank B's keeper switch is one nfet
(248 MOSFETs).

## Loop bench: the divider's first cycles moved with the 248-MOSFET divider
With the new divider the loop bench's first fb edges came at 23.3 and 66.6 ns at tt (the second
cycle 31 periods long), where the deck's fixed REF start expects them near 4.6 and 11.1 ns, so
the run started with 17.2 ns of phase error. It still settled and met every lock row (11.7 ppm,
2.65 ns, TIE 2.34 ns, 42 swallows, no miscount). A 30 ns run of the same deck gives edges at 5.07
and 11.6 ns, so the divider's first cycle from the operating point depends on the run's step
history. Not fixed: the agree bench finds the first edges at each corner from a start that needs
no operating point; the loop bench keeps its fixed start.

## Agree: the logic's path lowercased
In a fresh clone under a folder with capitals, the agree bench's divider counted 4: ngspice
lowercases the d_cosim path in the deck, so Icarus found no logic and the word stayed at zero.
The loop bench was not hit, because signoff copies its logic into the run folder. Fix: the agree
bench copies the logic into its own run folder and names it there.

## Model fault: a stretch row judges nothing
The first circuit fault for the model bench reversed the pump's trim pins, which moved only
loop_bandwidth (4.2 to 4.3 MHz against 2.5) and phase_margin, both stretch rows. signoff's fault
run judges no stretch row, so the fault read as an error. Fix: the fault draws the pump's
reference diode with 40 units instead of 10; at a quarter of the pump current the model's mtie
reads 4.87, 5.46 and 4.30 ns at tt, slow and fast against 4.2 (pump fit of the patched cell, the
other fits of the CI run).

## Fits: ring windows still inside the settling
At the slow corner the ring's frequency follows a vctrl step with about 4.5 ns, so the 8 ns
settle left 12 % of each step in its window. Band 6 read 612.7 MHz at 0.625 V where a 60 ns
settle gives 605.5, so the model preset the agree run at 0.598 V while the transistor loop locks
at 0.615 V. The slow corner's transistor run began 3.5 % slow, overshot to +1.23 ns and was
still 0.23 ns off at the phase step, which set agree_phase_step to 39.2 %. Fix: the windows open
20 ns after a step (26 ns below 0.5 V). The preset is now 0.613 V at slow, and agree_phase_step
reads 1.2 % (agree bench at slow, schematic).

## CI: 56 min against its 45
The fresh-clone CI run took 56.2 min. signoff starts eight bench runs at a time, and the agree
bench's slow and fast runs waited about 5 min for a vco run to end; the agree bench's fits then
ran one deck at a time (11 min at fast) before its 23 min transistor run, and the model fault
reran the model bench at three corners for 15 min after every bench had ended. Fixes: the fits
run four decks at a time and the agree bench's eight, the noise fit's two kick runs run side by
side, the model bench runs at nice 19 so that it takes only the cores the agree bench leaves,
and the agree stimulus is 0.4 us shorter (phase step at 0.6 us, frequency step at 1.2 us, 2.4 us
in all). With nice 10 the model bench's twelve fit runs still slowed the agree run at fast from
23 to 26 min. The CI run now takes 39 to 44 min, the faults 8.8 of it.
## Logic: the fine idle-tone case does not see an even seed
Standalone `urbel_mash` runs of 2^18 samples at a fraction of 2^-10 gave a highest bin of 5.59 dB
with seed 1 and 3.91 dB with seed 2 (7.15 dB at 0.25 with seed 2). Only seed 0 shows tones (19.7
and 33.1 dB). Cause: seed 2 behaves as an odd seed in a 23-bit accumulator. Fix: the bench reads
the MASH state after integer mode (s1 must equal the seed), which catches the even seed; the
2^-10 case stays as a tone check.

## Logic benches: checks placed one edge early
The first M8 check asked for more than 1000 search fb cycles at 700 MHz where the run has 944,
and the first triangle-stop check looked 4 fb edges after the mode change while the stop lands on
the fifth (the mode passes its input flops first). Fix: more than 500 cycles, and the check
records the edge where the triangle stops (at most 5 in `tb_fbdom`, 6 fb edges after a loss of
lock in `tb_ctrl_seq`).

## Layout: a device cell named like a kit macro
A device cell named `pinv` collided with an SRAM macro cell on the kit's library path, so Magic
loaded that cell (1011 DRC errors, 32 extraction errors). `load -force` also reopened the last
run's cells, and the generators drew over them (5006 DRC errors). Fix: device cells are named
`stage_<name>`, and the script clears `build/layout` first.

## Layout: a source strap shorted tn to vss
A min/max slip stretched a switch's source strap to the cell's centre. The extraction showed tn
with 0 fF and the nfet sources on vss. Fix: the strap stops at the vss riser, and the factor
script matches the extraction against the schematic stage before every run.

## Layout: rule slips around the MIM units
A via2 under a MIM broke the via2-to-capm spacing (40 errors), a single-finger nfet's source and
drain vias at one height stood 0.12 um apart against 0.14, and the metal4 feed ran 0.3 um under
the large unit's top metal. Fix: the switch drain rises on metal2 to a via2 past the plate's
edge, the vias are staggered, and the feed enters the top contact straight.

## Layout: the first floorplan was too slow
The bank under the nfet starver gave 1688 um^2, 18.9 fF on ra and a factor of 0.665 in band 4
(0.592 in band 7). Fix: the bank stands beside the inverter rows with wider track pitch (first
sizes: 1230 um^2, 15.2 fF, 0.712 and 0.637).

## Ring: a weak cross-coupled pair let the ring stick
With the cross-coupled pair at a sixth of the inverters' strength, the bare four-stage ring did
not start in band 7 at 1.15 V and settled with a = b on every stage (band 6 at 1.15 V did not
start either). Fix: the pair is back at half strength.

## Pump: smaller sources did not give the replica amplifier its headroom
The first replica amplifier (pfet pair into an nfet mirror) could not lift vgp above its tail,
about vctrl + 0.45 V, while vgp needs 0.80 to 0.86 V at fast-hot: 9.37 % up/down mismatch at
0.35 V and trim 5, 23.9 % at trim 0. Sources at a total W/L of 3 with the old amplifier kept
only 0.19 V of headroom at trim 0, left vgp on the amplifier's floor at trim 15 (11 % at 0.35 V,
30 % at 1.2 V), and at trim 5 gave 14.8 % with a 13 % offset, since the replica was not drawn
from the main source's unit. Fix: a folded-cascode amplifier with the sources unchanged
(at most 0.08 % at fast-hot from 0.35 to 0.8 V at trims 0, 5 and 15).

## Pump: the first folded cascode rang
With its mirror load at w 4 l 2 and 0.8 pF on vgp, a 0.5 uA step into the replica node
overshot by 58 % at fast, against 41 % for the old amplifier. Fix: 1.6 pF on vgp and a w 2 l 2
mirror (32 % at fast, 10 to 19 % at tt, slow and fast-hot).

## Ring: the first 4x cut ran 14 % fast with too much gain
Stages 4x wider with placeholder loads, the starvers and their reference at l 1.5 and the
reference at 3 times the stage current gave 11.1 ps at tt (model estimate), but band 4 at 0.8 V
ran at 707 MHz (+14 %) with a relative gain of 0.98 /V against 0.64, and the supply pushed it by
264 MHz/V. Fix: the V-to-I's total current doubled with a larger fixed share.

## Ring: starvers at l 2 were noisier
XSN and XMND at l 2 gave 12.0 ps at tt: XSN's own share rose from -104.0 to -95.2 dBc/Hz at
1 MHz and the reference did not improve. Fix: back to l 1.5. With the extracted stage loads this
ring then ran at 0.76 (band 4) and 0.67 (band 7) of its placeholder-load speed, 463 MHz at tt
and 615 MHz for band 7 at slow, which set the refit of the bank on the loaded nodes.

## Ring: a weaker cross-coupled pair has a still state
At a quarter of the inverters' strength the ring ran 32 % faster, and at a sixth it gave 7.8 ps,
607 MHz and 3.00 mW. But the eight-inverter loop has a still state with a = b on every stage: at
a sixth the vco bench stopped at 3 of its 40 points (tt: band 2 at 0.45 V, band 6 at 0.45 and
0.8 V), and from a common-mode start the ring stayed still at most points at a quarter and a
third. Fix: half strength with a minimum-length nfet; it starts at every point tried, for about
8 % of speed. More current at half strength gave only 2 % (+15 % current), since the stages at
the top of a band are no longer starved (tn at or below 0.2 V).

## Ring: a wider pfet starver for the slow top band
XSP at w 450 raised the slow top band by 6 % to 877 MHz but moved band 4 at 0.8 V to 644 MHz at
tt and the ring's power at 700 MHz to 3.97 mW. Withdrawn (w 286).

## Ring: supply push stays near 280 MHz/V
The fixed share from the V/R current, the cascoded mirror and local decoupling took the push
from 390 to 280 MHz/V at 50 MHz (vco bench, tt), against the 100 aim. A probe run at tt shows gn
moving 46 mV per volt of vdd through XSN's gate-drain overlap to tn and the cascode's drain
junction; tn follows vdd by 0.39 V/V and tp by 0.9 V/V. Not fixed (pending).

## Ring: gain ratio 2.0 to 2.8 within a band
The top of each band is set by the stage's own delay with the wire load and the half-strength
pair, not by the starving current, so the gain falls across the window: max/min 2.66 / 2.76 /
2.04 at tt / slow / fast against 1.5, and band 7 spans only 1.33 at slow against 1.40. Not
fixed (pending).

## CI: timed out on a slower machine
Eight bench runs at a time, each with a pool of four to eight ngspice and the model bench at
nice 19, put up to 33 runnable processes on 8 cores, and the time-outs stood at 1.2 to 2.6
times the wall time. On an idle machine 2.6 times slower the loop, agree and model benches were
killed. Fix: no nice, pools of two, the agree bench fits one band's table on preset codes, the
ring's df/dib run is gone from the fits, every time-out is at least 2.5 times its measured wall
time, and CI prints each run's wall and CPU time. Three attempts at the 30 min aim, estimated
from measured CPU times: trimmed fits with pools of two, 39.3 min; pools of three, 38.0 min; a
loop preset closer to lock, no settling gain in the model (vpre 0.743 to 0.86 V). The agree run
at fast, the loop run and the model fault's rerun after every bench set the time.

## Ring: the reworked ring's transistor loop settles slower than its model at fast
The reworked ring (stages 4x wide with the drawn stage's loads, long starvers and reference,
cascoded mirror, fixed share from the V/R current; spice/ring.sp of commit 30b5b6c) met
jitter_int at every corner (7.8 / 12.0 / 7.9 ps, model estimate) and every band, lock, model and
loop row in a fresh-clone CI run, but the agree bench at fast read 31.7 % on the frequency step
against 20 %: the transistor loop settled in 868 ns where the model settled in 593 ns (peak
96 against 85 ps, time to peak 111 against 101 ns). The transistor run's phase-step tail also
decayed about 18 % more slowly than the model's (0.95 to 1.2 us), and after the frequency step
its error wandered by 5 to 10 ps around 10 ps for 0.4 us where the model's fell below 2 ps. The
first ring gives 16 % there. The cause was the pump, not the ring: the same tree with the pump's
first replica amplifier reads 7.3 % at fast (next two notes).

## Integration: the repairs held back at fast
Commit 0a24bf9 holds the repairs of the review of the model and corners together: the pump's
folded-cascode replica amplifier, the selector's latches, the logic's M8, M9 and M10 repairs
and its bias settle, the spectrum measure from the edge times, the ring's control-path pole in
the model, and CI with pools of two and the agree bench on preset codes. With the first ring,
its fresh-clone CI run missed two rows at fast that this landing meets: the model's hop from
651.3 to 400 MHz (a carrier its hop set had just gained) settled in band 1 at 39 % off, so
hop_settle and hop_lock read 80 us against 60, and the agree bench's frequency step read
21.3 % against 20 (time to peak 129.3 ns on transistors against 101.8 in the model, on a flat
peak; 16.6 % before). The same fits made outside signoff chose band 0 and settled that hop in
14.7 us, so the band choice at 400 MHz sits on an edge at fast. Three agree runs at fast (signoff
sim, first ring, the held-back tree with one block put back) found the pump's change to be the
cause: with the first pump the frequency step reads 11.1 % (time to peak 114.3 ns against
101.8), with the first logic still 21.3 %, with both 11.1 %. So the product stays as it was, with the stage layout
added, until the fast corner holds with the repairs in.

## Pump: the folded-cascode replica amplifier unsettles the closed loop
With the reworked ring, the agree bench at fast (signoff sim, one run each, the tree otherwise
the same) read 31.7 % on the frequency step with the folded-cascode replica amplifier and 7.3 %
with the first one-stage amplifier, whose tail stays within 2.5 ps of the settled error where the
folded cascode's wandered by up to 12 ps. The pump alone does not show it: pfd, pump, R1 and C2 at
fast, with C1 held by a source at 0.8155 V and fb 10 ps late, deliver -0.022 fC a cycle with the
folded cascode and -0.020 fC with the first amplifier, steady over 2 us and back within two cycles
after a 1.5 mV step (scratch deck, not kept). So the wander comes from the closed loop, which that
deck lacks; its cause is not found. Fix for now: the product keeps the first amplifier, and M4
(up/down mismatch 5.96 % at 0.40 V at fast-hot) stays open after two attempts (smaller sources,
folded cascode).

## Ring: the bank's off units self-bias over microseconds
A unit whose switch is off leaves its MIM's lower plate floating. The ring's swing pulls that
node below ground each cycle, where the switch conducts backwards, so the node pumps itself up:
at tt in band 4 at a fixed 0.7545 V the off unit's node rose from 0.25 to 0.37 V in 1 us and the
ring ran up from 600.28 to 600.66 MHz over 2 us (630 ppm); at fast in band 2, 150 ppm (ring fit
deck with its loads, 2 us, scratch run). The loop tracks it, but the model does not hold it. One
attempt: a pfet w 0.42 l 8 from each off node to vdd settled the node in 0.2 us, but its channel
loaded the off unit and band 4 fell 5.4 % (568.1 MHz). Next: a pull-up with little gate area, with
the whole ring drawn.

## CI: two time-outs under 2.5 times this run's wall time
The fresh-clone CI run of commit 4fcffa7 passed in 71.8 min, but with eleven runs at once its vco
bench at fast took 1319 s and its model bench at fast 1451 s, so their 45 and 60 min time-outs
were under 2.5 times those walls. Fix: vco 60 and model 65 min (loop 100 and agree 135 min
already cover 2185 and 2367 s). Only the time-outs changed after that run.

## Pump: the folded cascode's miss at fast lies in the transistor run's wander
Third attempt at M4. The agree bench at fast (signoff sim, reworked ring) was run with each replica
amplifier, saving the pump's vgp, rep and vbuf: the folded cascode read 31.7 % on the frequency
step again (peak 95.97 ps, time to peak 110.7 ns, settling 868.4 ns; model 85.39 ps, 101.1 ns,
593.1 ns), the one-stage amplifier 7.3 % (92.15 ps, 103.4 ns, 585.3 ns). Averaged over each REF
cycle, vgp was 0.7216 V in both runs from 0.2 to 2.4 us, within 0.1 mV, and rep - vbuf within
0.5 mV, through both steps. Driven alone at fast (pfd, pump, R1, C2, vctrl held at 0.8155 V
through R1), both amplifiers recovered from a 10 fC kick on vgp within about 80 ns and from a
20 mV vctrl step within about 60 ns, with the same charge each cycle to 0.003 fC. So the replica
loop does not move the up current in the closed loop. What differs is the locked tail: the error
of either run wanders by 3 to 6 ps from cycle to cycle (one-stage 4.1 to 14.8 ps over 1.8 to
2.4 us), and the folded cascode's run had a five-cycle bump to 17-19 ps at 2.02 to 2.06 us. The
settling band is 10 % of a 96 ps peak, 9.6 ps about the static offset, so that bump alone moved
the settling time from about 590 to 868 ns. The 0.1 % reference step cannot resolve the pump
at fast: a larger step would lift the band above the wander but would leave more of its settling
in the lock rows' last 1 us (64.5 ppm of 100 at fast with 0.1 %), and a finer time step would
lengthen the longest CI run. The product keeps the one-stage amplifier; M4 stays open after three
attempts, with the agree bench's resolution at fast as the reason the folded cascode cannot land.

## CI: the longest run started late
In the fresh-clone run of commit 91122bb signoff started eight runs at a time, and the agree run
at fast, the longest (2237 s), started only when the vco run at tt ended, 763 s in; the spec check
took 3001 s where its longest run took 2237 s. Fourth attempt at the 30 min aim: the agree bench
first in signoff/urbel.toml. It did not help: in the fresh-clone run of commit bcd3831 the same
runs started first and the agree run at fast again started 749 s in, after the vco run at tt, so
the file's order does not set signoff's. That run took 55.5 min (spec 2539 s, faults 681 s). Fix:
none; the configuration's order is put back, and the 30 min aim stays unmet.

## Tables: a ramp from 0 V to vdd lagged far into the window
The first ramped tuning run swept vctrl from 0 V to vdd and back. Coming up from 0 V the ring
stayed well behind vctrl far into the window, so the two directions differed by 7 % in band 7 at
slow and a first-order lag left 2.8 % of misfit. Fix: the points outside the window (0, 0.3, 1.4 V
and vdd) are dwells, and the up ramp starts from the dwell at 0.45 V.

## Tables: a ramp at 20 mV/ns read band 7 at slow 0.39 % low
At 20 mV/ns band 7 at slow read 0.39 % low at 0.625 V, just after the ramp leaves its dwell, where
the ring's lag is not yet first-order. Fix: 12 mV/ns at most, which reads -0.10 % there.

## CI: ramped tables did not cut the fits' CPU time
The sign-off cost plan counted on one ramped run a band being much cheaper than the stepped
points. It is not: the model's fits already ran one staircase a band, and a ramp with dwells of
five control-path time constants at both ends and 12 mV/ns between them lasts as long (310 to
500 ns a band at slow against 280 to 410 ns). The vco bench's eight bands cost 367 / 366 / 541
CPU-s at tt / slow / fast against 358 / 332 / 512 s of the stepped bench, and the tables of the
model's fits about the same as before. The ring's own devices are about a quarter of the
MOSFETs in these runs (the mmd, div2, selector and spine that load ck are the rest), so the
run's cost is set by its length. Fix: none; the ramped tables are not kept (see the agree
bench's miss below), and the stepped points stay.

## Agree: a frequency step at 0.6 us landed on the start's tail
With the agree bench split into a phase run and a frequency run, each from preset codes with
1 ns of phase error, a frequency step at 0.6 us in a 1.8 us run read 19.6 % at fast (time to
peak 125 ns against the model's 101 ns) and 14.9 % at tt. The transistor start carries the
preset's table error as well as the 1 ns, and at slow it settles within about 0.6 us while the
model's tail is still 34 ps at 0.76 us. Fix: the step at 0.8 us and a 2.0 us run (19.2 % at fast,
18.7 % at slow), which lengthens the run that sets the bench's wall time.

## Agree: the side-by-side runner lost one of its two runs
Both transistor runs were named `agree`, and the runner keyed its processes by name, so the
phase run was neither waited for nor counted (CPU under-reported at 801 and 1223 s at tt and
fast). Fix: the runner is keyed by each run's log path.

## Loop: a shorter run read its window on the fractional step's tail
With the filter preset at the 621 MHz lock and REF on the divider's first edges (0.15 ns from
lock at start), a 2.6 us run read 241.8 ppm over its last 2 us. The logic holds integer mode for
its first fb cycles and takes up FCW 12.42 about 0.26 us in, so fb leads by up to 2.2 ns and the
filter zero's slow tail lasts until about 1.3 us. The logic has no way to take up the FCW from
the start, so the closer preset does not shorten the settling (31.2 ppm over the last 2 us of a
3.2 us run, 55.9 of a 3.0 us run). Fix: none; the deck keeps its earlier preset and 3.2 us
(9.58 ppm).

## Agree: the two-run bench missed the frequency step at slow and fast with the ramped tables
The agree bench's two runs side by side met every row with the stepped tables (frequency step
11.3 / 18.7 / 19.2 % at tt / slow / fast with the step at 0.8 us). With the ramped tables the
same bench read 32.9 % at slow and 24.5 % at fast (signoff sim of the integrated tree), and with
the step at 1.2 us and a 2.4 us frequency run 28.6 % at slow (transistor peak 51.6 ps against the
model's 66.4 ps) and 14.8 % at fast. The frequency step's peak is only 50 to 80 ps and its
settling band 10 % of that, so both comparisons are read on the tails of the start. The
transistor start carries the preset's table error (0.10 to 0.17 %, more than the 0.1 % step),
and a ramped table moves the preset. Fix: none that lands; the agree bench keeps its one 2.4 us
run with both steps, and the fits keep their stepped tables, as in the tree that last passed CI.

## Agree: a preset confirmed by the transistor ring made the step comparisons worse
Fourth attempt at the agree bench's cost. The 80 ns first-edges run also wrote ck, and the
filter preset was moved until the transistor ring ran at the lock frequency there (offsets of
-1288 / -1668 / -1021 ppm at tt / slow / fast corrected to 49 / 64 / 9 ppm in two rounds), with
the lone early REF edges placed on their fb edges so that the transistor start has no pump pulse
that the model lacks. Both sides then started at lock with the same 1 ns, and the model's own
dynamics showed: after the start's 1 ns the model overshoots to 130 ps at tt and 142 ps at slow
0.2 us in where the transistors reach 46 and 26 ps, and the static offset at slow is -17.5 ps in
the transistors against +7.9 ps in the model. With the steps at 0.6 and 0.8 us the frequency
step read 32.7 / 90.8 / 29.9 % and the phase step 32.9 % at slow; with the steps at 0.4 and
0.5 us 30.9 % and 125.2 % at tt and slow. Fix: none; an earlier step needs the model's step
response to follow the transistors' at every corner, and the correction is not kept.

## CI: the budgets in r are not met
The fresh-clone run of commit 75b5e35 (r = 23.5 s on this 8-core machine) took 548 r of CPU
against 300, 109 r of wall against 55 and 57.9 r for the agree run at fast against 40. The
jitter bench took the noise fits out of the model bench and its fault, but it refits the tables
of its carriers' bands, the pole, pump, filter, pfd and divider, so the CPU saved in the model
bench and the fault (about 200 CPU-s a corner each) is spent again there. The levers that were
to cut the rest (ramped tables, the agree bench's two runs, the loop's closer preset) are above.
signoff starts its runs in the order of the limits' rows, eight at a time, so the agree run at
fast starts 13th, once the vco run at fast ends (805 s in). The vco bench's wall at fast
(34.2 r) also put its 60 min time-out under 2 min for each r. Fix: the vco time-out is 80 min;
the budgets stay pending.

## Bias cell: MIM top plates shorted to their bottom plates
The first drawing of `ring_bias` extracted XCIB's and XCPB's top plates shorted to their bottom
plates. The generator's metal4 bottom-plate strips reach 0.6 um beyond the metal3 plate, onto
the metal4 joins of the top plates. Fix: the roof of MIMs starts 1.6 um up, with the top-plate
joins at 0.45 um.

## Bias cell: gate bars left short of the gates
The gate-bar extensions of XMSH, XMPS and XMPC stopped 0.19 um short of the bar, which starts at
the poly, not the diffusion. Magic's rules passed, and the extraction found the gates open. Fix:
the extensions overlap the bar.

## Bias cell: a notch beside the reference's gate bar
At 21 fingers XMND's last stripe is a drain, and carried up to the gate bar it left a metal1
notch beside the bar's end (met1.2, 10 errors). Fix: the gate bar is carried over that stripe.

## Bias cell: the resistor's vss riser shorted three bias nets
With the wider pfet row of the jitter rework, XRV's vss riser at the substrate ring's east side
fell inside the pfet row and crossed its metal2 straps and the level shifter's p1 link, so p1,
pb and cbd were shorted to vss (LVS). Fix: XRV and its riser stand east of the level shifter,
with the vss rail extended out to them.

## Ring: the creep read from two edges a window wandered
The vco bench's first creep figure took each window's period from two edges. At fast it wandered
by 10 to 25 ppm, since div2 alternates ck's period by about 2 ps and the edge interpolation adds
its own. Fix: each window's period is a least-squares fit over an even number of rising edges
(window scatter 0.4 ppm at fast).

## Ring: plate pull-ups of l 80 settle too slowly
With res_xhigh_po pull-ups of l 80 the creep still read 251 ppm at tt between 0.2 and 0.7 us
after a change from code 0 to 7, and their own poly capacitance lowered band 7 at 1.15 V by
0.7 % at slow. Fix: l 40 (295 kOhm at tt), 10 / 47 / 2 ppm at tt / slow / fast on the
schematic. l 20 doubles the current that the on units' switches sink at code 0.

## Ring: longer starvers do not lower the stages' share of the jitter
The starvers and the reference at l 2 and w 159 (the same W/L) left the stages at -93.5 dBc/Hz
at 1 MHz in the noise fit at slow; the reference fell from -97.1 to -98.2 dBc/Hz, but the ring
ran 5.4 % faster at the same vctrl and the gn pole fell from 30.0 to 22.6 MHz (estimate). At l
1.75 the tuning moved (fmin +9 %, overlap 14.7 %, push 303 MHz/V) and the jitter bench's preset
codes no longer held. Cause: above 1 MHz a starver's noise is about half channel thermal noise,
which length does not touch. Fix: none kept; the stages stay over their share (pending
`jitter-budget`).

## Ring: the V-to-I at twice the current alone left 6.8 % of jitter margin
Doubling the fixed share, the V-to-I follower and the summing diode (Rv halved) gave 11.18 ps at
slow on the schematic, and the control-path pole at fast fell from 55.9 to 55.2 MHz. Fix: the
copy into the reference at 1.65 Itot and the reference at 1.5 stage currents as well (10.67 ps
at slow on the schematic), for 17 to 19 % more ring power.

## Ring: the drawn ring with the first bias sizes missed jitter_int at slow
The first whole extraction, with the bias part at its earlier sizes, read 12.55 ps at slow
(jitter bench, estimate) against 12, with the stages at 8.67 ps and the mirrors at 5.46 ps. Fix:
the bias cell redrawn at the jitter rework's sizes, 11.29 ps at slow on the drawn ring; the 10 %
margin aimed at is not reached (pending `jitter-budget`).

## Ring configuration: an area row alone is not a binding row
`signoff run signoff/ring.toml` with the ring_area row alone ended in an error (no binding row is
measured by a bench). Fix: the `ring_osc` bench runs the drawn ring alone at code 7 and 1.15 V,
with ib from a resistor to vdd, and the ring_top row holds it to 749 MHz.

## vco bench: the mmd's first cell cannot stand in for the mmd in a deck
A deck bench is given only the cells that it instantiates by name, so the first cell's
subcircuit `mmd_c23f` was unknown to ngspice and the vco run failed. Fix: the vco bench keeps the
whole mmd; the fits' decks, which read every cell's netlist, load ck with the first cell.

## Ring layout: gn shorted every pull-up's link
The gn line on metal1 crossed the pull-up legs' lower contact pads and joined each leg's link
node to gn. Magic's rules cannot see it; a netgen comparison of the ring without its bias part
found it before the layout was kept. Fix: gn crosses the pull-ups on metal2.

## Ring layout: the poly resistors extracted as plain poly
In the Magic session that drew and checked the ring, the res_xhigh_po legs and the bias cell's
res_high_po came out of the extraction as plain poly, so netgen found no resistor. Which command
of the session sets this off was not found. Fix: `make layout` extracts in a second Magic.

## CI: the drawn ring's first run cost more than the schematic's
The first fresh-clone CI run with the drawn ring (commit 4d04a53) took 705 r of CPU, 121 r of
wall and 61.1 r for the jitter run at fast, against 548 / 109 / 57.9 r on the schematic. At fast
the jitter bench's preset codes did not hold on the drawn ring (band 3 reached 600 MHz nearer
0.8 V than band 2), so it fitted every band and ran its noise fits twice (2,793 CPU-s). The vco
bench doubled its CPU (1,263 against 613 s at tt) with the creep run and the pull-ups' kit
resistor model, which makes each Newton iteration 12 to 24 % dearer. Three time-outs fell under
2 min for each r of their walls (jitter, loop, vco). Fix: the jitter bench's codes at fast are
the ones the calibration chose in that run, and the time-outs are 130 min; the budgets stay
pending (`ci-time`).

## Power bench: no start behind the package inductor
The first start run stopped with "doAnalyses: out of memory" after KLU refused an `.ic`. Cause:
the cell's vdd now sits behind the package's 1 nH and reaches the blocks through 0 V sense
sources, so only an inductor and voltage sources touch it and the matrix has no diagonal entry
to set. Fix: the start state leaves out nodes that only voltage sources and inductors touch, as
it already did for those of voltage sources alone.

## Power bench: a guessed lock point
With vctrl and C1 preset at 0.8 V the ring started at 826 MHz, the loop slipped a cycle near
130 ns and was still 0.8 % slow at 600 ns, with fb 2.7 ns ahead (one 620 ns run at tt). Cause:
band 6 at tt reaches 700 MHz near 0.58 V, and the filter zero's slow tail takes the last of a
0.2 V error. Fix: the preset is the lock point that a 300 ns run of the bench settled to
(0.582 V), which the loop holds within 11 ps of phase from its first REF edge.

## Power bench: the first-edges run pumped down
The short run that finds fb's first edges kept the deck's placeholder REF (no edge until 20 ns),
so the pfd held dn from fb's first edge until 20 ns and fb's next cycles read 23.9 ns against
20. The main run, placed on those edges, then started 1 ns out of phase. Fix: the deck's own REF edges are
those of the tt run (0.15 and 8.32 ns), so the first run at tt is in phase and finds the main
run's edges.

## Power bench: the 50 MHz tone read at the window's ends
A plain projection over five whole REF cycles read 14 uV of 50 MHz on vdd, where the package
current's 50 MHz part times the package impedance gave 22 uV, and shorter windows disagreed by
up to 2x. Cause: vdd swings by 290 mV p-p at 700 MHz and 1.4 GHz (about 4 pF in the cell
against 1 nH), so the few ps by which ck's edges move between cycles leave a step at the window's ends
that is larger than the tone. Fix: a Hann window, which reads 21.8 uV over two to five cycles
and agrees with the current within 1 %. The ring's push had the same kind of error from its
slow drift after start (318 against 324 MHz/V over two and four cycles) and is now a least-squares
fit of a line and the tone (325 to 328 MHz/V over windows from 10 to 100 ns, at a step ceiling
of 7 or 14 ps).

## Logic flow: 49 CPU-minutes for 8,000 cells
The first `make pnr` (stock settings, 40 % utilization, density 0.55, two threads) met timing and
routed clean, but took 27 min of wall and 49 CPU-minutes (60 r and 110 r at r = 27 s). Detailed
routing took 37 of them. Three passes of pin access took 6 CPU-minutes each (global routing, the
router, and the second route after antenna repair). The router's violations stuck at 10 on the
inner pins of a222oi_1 cells until its stubborn-tile pass cleared them in 8 CPU-minutes, and two
antenna violations after routing cost a second pin access and route. Fix: one site of padding
each side of every cell, in global and detailed placement, and a222oi_1 on the flow's don't-use
list. Pin access fell to 2 CPU-minutes, the router's first count from 3,531 to 2,424, and the
flow to 14.5 min of wall and 25 CPU-minutes.

## Logic flow: two cuts of the router's cost that did not hold
Two more cuts were tried and not kept.
- `detailed_route -no_pin_access` on the access points that global routing had stored gave the
  same counts and saved the router's own pin access (6 CPU-minutes), but the route after antenna
  repair stopped with DRT-0218, since the new diodes had no access points.
- A second antenna repair after global routing with a 20 % margin on the ratio placed 2 diodes,
  and detailed routing still left 3 other nets over the rule, so the second route ran anyway.

## Pump bench: the ring in the lock runs cost 52 s for 160 ns
With the drawn ring and its ck loads on vctrl, one 160 ns lock run of pfd, cp and lf took 52 s at
tt, and the search needs two or three such runs at each carrier. Fix: the kvco runs measure the
ring's control input at 50 MHz at each level (an ac point from the level's operating point), and
the lock runs carry a capacitor of its imaginary part. Its real part, about 4 uS against the
node's 240 uS, is printed as the share left out. A transient with 20 mV at 50 MHz on the
oscillating ring read the same admittance within 0.5 % at 0.8 V in band 4 (tt).

## Pump bench: a plain step ceiling misplaced the pulses' charge
With a 100 ps ceiling the pulses came out up to 30 ps wide of a 5 ps run, and at 10 ps of fb delay
the ripple read 255 uV and the drift 37.6 uV a cycle against 60 uV and 6.7 uV. Tighter tolerances
(trtol = 1, reltol = 1e-4) still left the drift bent against the offset. Fix: a source that
drives nothing puts breakpoints every 10 ps from 50 ps before each REF edge to 850 ps after it,
with 200 ps elsewhere, which reads within 1 % of the 5 ps run at a seventh of its points.

## Pump bench: breakpoints on the sources' corners scattered the drift
With the grid's breakpoints on the 10 ps lattice of the REF and fb corners, the runs at 0 and
10 ps of delay scattered by 3 to 10 uV of drift from cycle to cycle at slow and fast, while runs
at other delays were smooth. Fix: the grid lies half a step off the sources' corners.

## Pump bench: the Kvco levels placed from a fixed relative gain
The first kvco run placed its levels about a guess from 0.6 per volt of relative gain near
0.8 V. At slow and 700 MHz the lock lay outside the levels and took a second run, and a parabola
through three levels that were read with unequal start-up skips gave Kvco 5 to 8 % apart from
one placement to another. Fix: two levels 40 mV apart about the lock voltage that the bench
measured before at that corner and carrier, the chord's slope as Kvco (the slope of a parabola at
the chord's midpoint), each level read over the same edges, and a second run only where the
carrier falls more than 20 mV outside the levels.

## Pump bench: every DC point of the pump takes a gmin stepping under signoff
In signoff's ngspice settings (ngbehavior hsa) each point of the pump's DC sweeps starts a gmin
stepping, and the mismatch sweeps at three trims took 30 s at tt against 5 s outside. Fix: 11
points over 0.35 to 1.2 V in place of 20.

## Out bench: the first cut cost 2.2 r a run
The first output-stage bench sent eight request toggles 8.25 ck periods apart, a pair one REF
period apart and four oen cycles after a 12-period start, in a run of about 165 ck periods a
case. At 749 MHz alone its two duty cases took 27 s of CPU at tt, so both frequencies would have
taken about 55 s against r of about 24 s. A step ceiling of a 25th of the period in place of a
40th cut the time points by 13 % but not the CPU, since each point took more iterations, and it
read the least pulse 1.2 points low against a ceiling of an 80th. Fix: six toggles 4.33 periods
apart, three shorter oen cycles placed first so that OUT's restart after the last one stands in
for the start-up wait, the mmd's first cell as its 12 fF of input, and one calibration run a
frequency in place of one a case, so a case runs 63 to 71 periods. A run now takes 21, 24 and
32 s of CPU at slow, tt and fast with r at 24.6 s. At fast every operating point takes about
1,600 Newton iterations against about 60 at tt, and each time point about 5 against 4.2.

## Out bench: the calibrated pulse width was lost at reset
The second case's `alterparam` read the calibration's result as an invalid value, since
ngspice's `reset` drops the vectors made by `let`. Fix: each case's pulse width is kept in a
control variable (`set`), which outlives the reset.
