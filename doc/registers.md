# Control logic and registers

The REF-domain logic `urbel_ctrl` (`rtl/urbel_ctrl.sv`) runs on the 50 MHz reference. It holds
the register block (`urbel_regs`), the start-up sequencer with band search, pump trim and lock
detection (`urbel_seq`), and the fb-clocked counter that both the search and the lock detector
read (`urbel_fbcount`). It drives the fb-domain modulator `urbel_fbdom` and retimes its swallow
requests onto REF. Every output comes from a flop. Every flop is reset asynchronously by `rst_n`;
REF-domain flops leave reset through two REF flops and fb-domain flops through two fb flops, so
no output is unknown after reset even while fb is still.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| clk_ref | in | 1 | 50 MHz reference |
| rst_n | in | 1 | reset, active low, asynchronous assert |
| fb | in | 1 | divider output |
| addr | in | 4 | register address |
| wdata | in | 32 | write data |
| we | in | 1 | write strobe, taken on the rising edge of clk_ref |
| rdata | out | 32 | register at the `addr` of the previous cycle |
| band | out | 3 | ring band |
| trim | out | 4 | pump trim, Icp = 10 uA (1 + trim/5) |
| hold | out | 1 | pump holds vctrl at a ladder tap |
| hsel | out | 2 | tap: 00 VLO 0.45 V, 01 VMID 0.80 V, 10 VHI 1.15 V |
| en | out | 1 | bias and ring enabled |
| oen | out | 1 | output enabled (only in lock) |
| ndiv | out | 5 | divider ratio, from fb-domain flops |
| req | out | 1 | swallow request toggle, retimed onto REF |
| lock | out | 1 | loop locked |
| lol | out | 1 | lock was lost; cleared at the next lock or start |
| cal_fail | out | 1 | calibration failed; cleared at the next start or hop |
| cfg_err | out | 1 | the last write to CTRL, CARRIER or SPREAD was refused |

## Parameters

| parameter | default | meaning |
|---|---|---|
| P | 2 | the mmd's word-to-count latency, fb edges |
| BIAS_CYCLES | 800 | bias settle after start, REF cycles (16 us) |

The bias settle must cover at least five time constants of the ring's bias filter. With today's
filter (250 kOhm, 10 pF, 2.5 us) that is 12.5 us, and the default leaves 3.5 us of margin. A
reworked filter sets the parameter again.

## Register map

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0 | CTRL | rw | [0] run | 0 | 0: idle (en = 0, hold at VMID); 1: start-up and calibration |
| | | | [1] spread | 0 | triangle on while locked |
| | | | [2] dssc | 0 | TIE accumulator and requests on while locked |
| | | | [3] integer | 0 | integer mode: fraction of N_c ignored, MASH cleared |
| 1 | CARRIER | rw | [28:0] N_c | 12.0 (0x0C000000) | carrier / 50 MHz, 5.24 fixed point |
| 2 | SPREAD | rw | [9:0] depth | 0 | depth in 0.01 % (700 = 7.00 %) |
| | | | [27:16] tri_half | 500 | fb cycles per half triangle (500 = 50 kHz) |
| 3 | LAGK | rw | [15:0] | 18286 | lag gain, lag = tri_step LAGK / 2^8 |
| 4 | STATUS | r | [0] lock, [1] lol, [2] cal_fail, [3] cfg_err, [6:4] band, [10:7] trim, [15:12] state | | |
| 5 | COUNT | r | [9:0] | 0 | last band-search count (fb edges in 128 REF cycles) |

Other addresses read 0 and ignore writes. A refused write keeps the old value and sets cfg_err;
an accepted write to CTRL, CARRIER or SPREAD clears it. We refuse:

- CARRIER outside 7.6 to 14.0 (380 to 700 MHz), or with any of bits [31:29] set. The lower limit
  is 7.6 rounded down to the 2^-24 grid (127506841), so both roundings of 380 MHz pass.
- CARRIER below 8.0 while CTRL[3] is set, and CTRL[3] set while CARRIER is below 8.0, because
  the integer ratio would put the carrier under 380 MHz.
- SPREAD with depth above 700 or tri_half 0.

A CARRIER write while running starts a hop: band search again, then lock. So does a change of
CTRL[3] while running. Clearing run returns to idle at once.

## Triangle step and lag

At every accepted write of CARRIER, SPREAD or LAGK a serial unit (about 70 REF cycles) computes

    tri_step = floor(N_c * depth / (10000 * tri_half))      in 2^-24 units per fb cycle
    lag      = min(floor(tri_step * LAGK / 2^8), 2^24 - 1)  in 2^-24 carrier periods

Rounding down keeps the peak FCW - N_c = tri_step * tri_half below N_c * depth / 10000, which is
at most 0.98, so every accepted setting gives at most one swallow per decision. A write during
the calculation restarts it.

The default LAGK follows from the loop. A type-2 loop trails a frequency ramp by
(df/dt) / wn^2 carrier periods, with wn^2 = Icp (Kvco/N) / C1. At the design point (20 uA,
28 MHz/V, C1 = 16 pF) that is 71.4 tri_step, so LAGK = 71.4 * 2^8 = 18286. A measured gain
replaces it through the register.

The fb domain takes tri_step, tri_half and lag only at a triangle minimum. While the triangle
runs, new values are handed over by stopping the spread, waiting until `tri_min` has stayed high
for 4 REF cycles, changing the words, and starting the spread again 8 cycles later. A change of
depth therefore pauses the spread for up to one triangle period.

A hop or a loss of lock is different. The sequencer puts the fb domain in mode 0 at once, and
leaving MASH mode returns the triangle to its minimum within 5 fb edges (the mode passes its
input flops first). An old step therefore never acts on a new carrier, and the triangle starts again
from its minimum once the new lock is flagged.

## Start-up sequence

| state | STATUS[15:12] | outputs | leaves when |
|---|---|---|---|
| IDLE | 0 | en = 0, hold at VMID | run = 1 |
| HOLD | 1 | en = 1, hold at VMID | BIAS_CYCLES (800, 16 us) of bias settle at start-up, 50 after a loss of lock |
| SCAN | 2 | band b at VHI, upward from band 0, ndiv = N_s | count reaches the top of the spread |
| LOW | 3 | candidate b at VLO | count below the carrier, or cal_fail |
| NEXT_LO | 4 | band b + 1 at VLO | see band choice |
| NEXT_HI | 5 | band b + 1 at VHI | count taken |
| TRIM | 6 | chosen band, hold at VMID, ndiv = N_int | trim found and 50 cycles |
| RELEASE | 7 | hold released | one cycle |
| ACQ | 8 | fb domain in mode 1 (mode 0 if integer) | 4 windows agree |
| MASH | 9 | mode 2 | 4 windows agree with the MASH running |
| LOCK | 10 | lock, oen, spread and dssc as CTRL asks | loss of lock, hop, run = 0 |
| FAIL | 11 | cal_fail, hold at VMID | hop or run = 0 |

A hop goes straight to SCAN, so the bias settle acts after start alone and the hop budget is
unchanged. Every band or tap change is followed by a hold settle of 50 REF cycles (1 us), then a
count window of 128 REF cycles. The fb domain runs in mode 0 with ndiv = N_s = N_int + 1
throughout the search. At N_s the carrier counts under 128, so fb stays under 1.5 f_ref at VHI,
also on the band above the candidate, for bands up to 1.5 wide. N_s reaches 15 at 700 MHz. The
fb domain clamps integer words to 7..15 and fractional words to 7..14, and the sequencer and the
fb domain take the upper integer limit from one constant (`NS_MAX` in `urbel_ctrl`), so every
count is taken at the ratio the divider runs. N_s goes to the fb domain 8 REF cycles into the
search, once mode 0 has reached it, so a triangle that was running never acts on the new ratio. Integer
mode is taken at the start of each search from CTRL[3] alone. A carrier with a zero fraction
runs the modulator like any other, because the triangle must be able to spread it.

From release until lock the fb domain runs the first-order accumulator on N_c (mode 1), so fb is
never far from REF. Only then does the MASH run (mode 2), and lock, oen, spread and dssc rise
once the counts still agree with the MASH acting. Integer mode stays in mode 0.

### Band choice

With ndiv = N_s a carrier f_c counts T0 = 128 N_c / N_s in a window. We want the spread's range
T0 .. 1.07 T0 inside the band's range from VLO to VHI with at least 2 counts each side, for a
depth of 7 % whatever depth is programmed.

- SCAN takes the first band whose VHI count is at least 1.07 T0 + 2. If band 7 falls short, no
  band fits.
- LOW counts that band at VLO. Above T0 - 2 means no band fits, since higher bands start higher.
- If the spread's centre 1.035 T0 lies above the middle of this band's two counts, the band above
  may keep a larger worse-side margin. NEXT_LO counts it at VLO, and we move up when that count is
  at most T0 - 2 and the spread's centre lies above the middle of the overlap (this band's VHI
  count and the next band's VLO count). NEXT_HI then counts the new band at VHI for the trim.

The rule keeps the larger of the two worse-side margins, which is what the drift headroom needs.
At most 11 windows are counted, so a search with its trim takes at most about 2150 REF cycles
(43 us).

### Pump trim

The trim holds Icp Kvco/N_c at its design value, 20 uA at 28 MHz/V. The two hold taps are 0.70 V
apart, so the chosen band's counts give Kvco/N_c = (c_VHI - c_VLO) N_s f_ref / (128 * 0.7 V * N_c),
and

    trim = round(5 * (100.35 N_c / ((c_VHI - c_VLO) N_s) - 1)),  limited to 0 .. 15

A design-point band (Kvco/N_c = 28 MHz/V) gets trim 5. The sequencer finds the trim by stepping
it up while (2 trim + 11) (c_VHI - c_VLO) N_s <= 1003.5 N_c. A band with no count difference
fails calibration.

### Lock detection

After release the counter runs back-to-back windows of 32 REF cycles. Lock needs 4 windows in a
row that each count 32 +-1 and together 128 +-1, that is, a frequency error under about 1.6 %.
In lock, a window off by 2 or more, or 4 windows together off by 2 or more, is a loss of lock.
The window opens and closes on REF's falling edge. In lock fb rises with REF's rising edge, so
the fb flops sample the window half a period from its changes and a locked count is exact.

On loss of lock, lol is set, lock, oen, spread and dssc fall, the pump holds at VMID for 1 us,
and the search starts again.

### Failures

cal_fail is set and the sequencer waits in FAIL (hold at VMID, oen = 0) when:

- no band fits the carrier;
- no fb activity is seen for 128 REF cycles during search or acquisition, judged from 128 cycles
  after the search or the release starts so that a ring that starts late is not failed (the
  counter watches a bit that changes every 4 fb edges, so fb below about f_ref/32 counts as
  absent);
- the search and trim take over 2500 REF cycles (50 us), or acquisition takes over 2500 REF
  cycles from release.

## Counter crossing

The fb counter (`urbel_fbcount`) counts fb edges in the fb domain while a REF window, passed
through two fb flops, is open. When the window closes the count is frozen and a flag crosses to
REF through two REF flops. The REF side then reads the frozen count and answers with an
acknowledge, which clears the flag. Each window is preceded by 8 REF cycles with the window low,
so the fb side always sees a fresh opening, also after a window that was abandoned. The
sequencer starts a search window 8 cycles before its hold settle ends, so the window opens as the
settle ends.

## Request retiming

The fb domain's request toggle is captured on REF's falling edge and then on the rising edge,
which drives `req`. In lock fb rises with REF, and the MASH moves it by a few ring cycles either
way, so the falling edge samples the toggle about 4.5 ns or more from its changes and every
request crosses with the same latency. Out of lock the capture may go
metastable, but oen is then low and the output stage drops requests.

## Tests

The Icarus testbenches in `tests/rtl/` check themselves and end with `N passed, M failed`.

| bench | what it checks |
|---|---|
| tb_fbdom | `urbel_fbdom` alone: reset with fb still and release through two fb flops, integer-mode clamps (7 and 15), first-order and MASH means, integer mode after a fraction and from a triangle peak (ndiv integer from the fourth fb edge, the triangle stopped within 5), the MASH state after integer mode (the seed 1 reloaded, the later stages cleared, and the same ratios as after reset), sum of ndiv - FCW within +-2 over 20 triangle periods at 600 MHz, triangle stops and changes at a minimum, requests against the TIE definition, and ndiv records for the noise-shaping and idle-tone checks (fractions 0.25, 0.125 and 2^-10) |
| tb_ctrl_count | `urbel_fbcount` alone: fb from 0.5 to 2 f_ref at 8 phases with +-0.3 ns edge jitter, counts within +-1 of 128 f_fb/f_ref (and 32); fb locked to REF within +-2 ns counts exactly 32; a restarted window; fb still sets fb_quiet and stalls the window |
| tb_ctrl_regs | reset values; refused carrier, depth, tri_half and integer-mode writes keep the old value and set cfg_err; tri_step and lag against their definitions, in both write orders and after a write during the calculation; hand-over to the fb domain |
| tb_ctrl_seq | whole `urbel_ctrl` around a behavioural ring (bands 1.18 apart, 1.4 across the taps) and a phase loop: start-up order and fb-domain modes, a bias settle of at least 12.5 us at start and none on a hop, band margins and trim against the ring model for carriers 380 to 700 MHz, ndiv equal to the sequencer's N_s in every search count (N_s = 15 at 700 MHz), hops, a hop from 700 to 380 MHz 2 us into the rise of a 20 kHz triangle (the modulator's word never more than 7 % above the new carrier, and the new triangle reaching at least 6.5 %) and one near its peak (the word never more than 7 % above the new ratio), the triangle at its minimum within 6 fb edges of a loss of lock, a depth change in lock (hand-over at a stopped minimum), requests crossing one for one with fb 0 and +-6 ns from REF, loss of lock with vctrl at the rail and relock, integer mode, a ring that starts late, cal_fail with fb absent, with no band fitting either way, and with a dead pump (acquisition watchdog) |
| tb_reset | fb held still: output bits that are x or z in reset and 200 REF cycles after it (printed as `reset_unknown_outputs`), then cal_fail |

The behavioural ring in `tb_ctrl_seq` is the testbench's own and is not fitted to the
transistor ring; the closed-loop logic bench around the loop model is separate.
