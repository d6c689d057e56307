# Loop bring-up

The loop was closed on behavioural blocks first and then on transistors, with the same figures
and windows as the loop bench (`benches/loop_post.py`: 600 MHz carrier at +3.5 %, N = 12.42,
discontinuous modulation on, 4 us). Each step below names its deck and what it gave at tt.

| step | deck | blocks on transistors | freq error | phase window | TIE p-p | swallows | miscount |
|---|---|---|---|---|---|---|---|
| 1 | `benches/loop_behav.sp` (d_osc ring, Verilog divider and selector, XSPICE pfd, behavioural pump) | lf only (kit R and MIM) | 4.3 ppm | 2.95 ns | 2.31 ns | 42 | 0 |
| 2 | swap of the pump side (a scratch copy of step 1) | bias, pfd, cp, lf | 6.9 ppm | 2.89 ns | 2.28 ns | 42 | 0 |
| 3 | `benches/loop.sp`, 1 us only | all nine blocks | (1 us: no 2 us window) | within 4.3 ns from 0.25 us | | | |
| 4 | `benches/loop.sp`, 4 us | all nine blocks | 1.09 ppm | 2.92 ns | 2.28 ns | 42 | 0 |

Step 1 uses the divider latency p = 2 of the transistor mmd. In step 3 (an earlier cut of the
ring, band 3 at 0.91 V) the loop started from a 1 ns phase error, the divider's partial first
cycle pulled vctrl down to 0.68 V, and the loop was back within a few ns of phase by 0.25 us;
the ring ran at 622.0 MHz and OUT at 599.5 MHz over 0.6 to 1.0 us (first-to-last edge, a short
window). Steps 2 and 3 were scratch decks and are not kept; their failures and fixes are in
`doc/failures.md`.
