# urbel datasheet

urbel is a spread-spectrum clock generator for a system-on-chip clock spine, on SKY130 at
1.8 V ± 5 % from −40 to 125 °C. A fractional-N charge-pump PLL multiplies a 50 MHz reference to
a carrier of 380 to 700 MHz and spreads it upward by a 50 kHz triangle of up to 7 %. The output
stage swallows one edge whenever the time interval error (TIE) against the unmodulated carrier
reaches one carrier period, so the spectrum is spread while TIE stays bounded.

## Block diagram

```
REF 50M -> pfd -> cp -> lf -> vctrl -> ring + band bank --ck 380-749M--+--> div2 --ck2--> sel --> spine --> OUT (1 pF)
            ^                                                          |           ck ---> ^  ^
            |                                                          v                   |  req (toggle), oen
            +------------------ fb <----------------- mmd (4..31) <----+                   |
                                                        ^ ndiv[4:0]                        |
             bias -> ib_cp, ib_ring       logic (SystemVerilog), fb domain: MASH 1-1-1, TIE accumulator
```

The analog core `urbel_core` holds the bias block, the tri-state pfd, the current-steering pump
with its 4-bit trim and hold ladder, the passive filter, the four-stage current-starved ring with
a 3-bit band bank, the 4 to 31 multi-modulus divider, and the output stage (div2, the swallow
selector and the spine buffer). The logic `urbel_ctrl` runs on the reference. It holds the
registers, the start-up sequencer with band search, pump trim and lock detection, and the
fb-clocked modulator with its triangle, MASH 1-1-1 and TIE accumulator.

## Ports

The IP's own pins:

| pin | dir | width | meaning |
|---|---|---|---|
| vdd, vss | supply | 1 | 1.8 V ± 5 % |
| ref | in | 1 | 50 MHz reference, also the logic's clk_ref |
| rst_n | in | 1 | reset, active low, asynchronous assert |
| addr | in | 4 | register address |
| wdata | in | 32 | write data |
| we | in | 1 | write strobe, taken on the rising edge of ref |
| rdata | out | 32 | register at the `addr` of the previous cycle |
| out | out | 1 | spread clock from the spine buffer, rated into 1 pF |
| lock | out | 1 | loop locked |
| lol | out | 1 | lock was lost; cleared at the next lock or start |
| cal_fail | out | 1 | calibration failed; cleared at the next start or hop |
| cfg_err | out | 1 | the last write to CTRL, CARRIER or SPREAD was refused |

Between the logic and the core:

| net | from | width | meaning |
|---|---|---|---|
| en | logic | 1 | bias and ring enabled |
| band | logic | 3 | ring band |
| trim | logic | 4 | pump current, Icp = 10 uA (1 + trim/5) |
| hold | logic | 1 | the pump holds vctrl at a ladder tap |
| hsel | logic | 2 | tap: 00 VLO 0.45 V, 01 VMID 0.80 V, 10 VHI 1.15 V |
| ndiv | logic | 5 | divider ratio, from fb-domain flops |
| req | logic | 1 | swallow request, one toggle a swallow, retimed onto REF |
| oen | logic | 1 | output enable, high only in lock |
| fb | core | 1 | divider output, the fb domain's clock |
| ck | core | 1 | ring output, 380 to 749 MHz |

## Registers

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0 | CTRL | rw | [0] run | 0 | 0 idle, 1 start-up and calibration |
| | | | [1] spread | 0 | triangle on while locked |
| | | | [2] dssc | 0 | TIE accumulator and swallow requests on while locked |
| | | | [3] integer | 0 | integer mode: the fraction is ignored and the MASH cleared |
| 1 | CARRIER | rw | [28:0] N_c | 12.0 (0x0C000000) | carrier / 50 MHz, 5.24 fixed point |
| 2 | SPREAD | rw | [9:0] depth | 0 | depth in 0.01 % (700 = 7.00 %) |
| | | | [27:16] tri_half | 500 | fb cycles per half triangle (500 = 50 kHz) |
| 3 | LAGK | rw | [15:0] | 18286 | gain of the lag term, lag = tri_step LAGK / 2^8 |
| 4 | STATUS | r | [0] lock, [1] lol, [2] cal_fail, [3] cfg_err, [6:4] band, [10:7] trim, [15:12] state | | |
| 5 | COUNT | r | [9:0] | 0 | last band-search count (fb edges in 128 REF cycles) |

Other addresses read 0 and ignore writes. The registers' detail (the triangle step, the lag and
the sequencer's states) is in the control logic notes (`doc/registers.md`).

## Normal operation

**Start-up.** After reset we write CARRIER and SPREAD, then CTRL with run set. The sequencer
enables the bias and the ring with the pump holding vctrl at VMID, and waits 800 REF cycles
(16 us) for the ring's bias filter to settle.

**Calibration.** The band search counts fb edges in windows of 128 REF cycles, with the pump
holding vctrl at a tap and the divider at N_s = N_int + 1. It scans upward from band 0 at VHI and
takes the first band whose count reaches the top of a 7 % spread with two counts to spare, then
counts that band at VLO. Where the spread's centre lies high in the band, the band above is
counted as well and kept when it leaves the larger margin. The pump trim follows from the chosen
band's two counts, so Icp Kvco/N stays near 20 uA at 28 MHz/V and the loop bandwidth holds over
bands and corners. A search with its trim takes at most 11 windows, about 43 us.

**Lock.** The hold is released, and the modulator runs a first-order accumulator on N_c until
four windows of 32 REF cycles each count 32 ± 1 and together 128 ± 1. The MASH 1-1-1 then takes
over, and once the counts still agree lock, oen, spread and dssc rise as CTRL asks.

**Spread and swallows.** In lock the triangle adds tri_step to the frequency word every fb cycle
for tri_half cycles and then takes it off again, so the ring sweeps from the carrier up by the
programmed depth at 50 kHz. Every fb cycle the TIE accumulator adds the word's excess over N_c
and the lag term that covers the loop's delay behind the ramp. When the sum reaches one carrier
period the accumulator toggles a request and subtracts one. The request crosses to REF with a
fixed latency, and the selector then passes ck2 = ck/2 for one ck2 period, so exactly one ck
edge is removed at OUT. Requests are decided once a REF cycle, so TIE grows by up to 1.4 ns at
full depth between decisions and MTIE stays near one carrier period plus that growth.

## Special cases

- **Hop.** A write to CARRIER while running, or a change of CTRL[3], stops the triangle at once
  and starts the band search again without the bias settle. The triangle restarts from its
  minimum after the new lock.
- **Depth or triangle change in lock.** New SPREAD or LAGK values are handed to the fb domain
  at a triangle minimum, so the spread pauses for up to one triangle period.
- **Integer mode.** With CTRL[3] set the divider runs on the integer ratio with the MASH cleared.
  A carrier below 8.0 times the reference is refused in this mode.
- **Loss of lock.** A window off by 2 or more counts, or four windows together off by 2 or more,
  sets lol. Lock, oen, spread and dssc fall, the pump holds at VMID for 1 us, and the search
  starts again.
- **Calibration failure.** cal_fail is set, and the pump holds at VMID with oen low, when no band
  fits the carrier, when no fb edge is seen for 128 REF cycles, or when the search and trim or
  the acquisition take over 2500 REF cycles (50 us).
- **Refused writes.** A carrier outside 7.6 to 14.0 (380 to 700 MHz), a depth above 7 % or a
  tri_half of 0 is refused. The old value stays and cfg_err is set until the next accepted write.
- **Output disabled.** Requests that arrive while oen is low are dropped. Clearing run returns to
  idle at once, and while the ring is stopped OUT may rest at either level.

## Results

Every row of the specification is judged by `signoff run` at the tt, slow and fast corners, or at
the corners that the row names. The ring is drawn and extracted (capacitance only, each device's fingers merged). The other blocks
are transistor schematics with estimated wire loads, and the benches simulate them with the
extracted ring. Model rows come from the event-driven loop model with its parameters fitted to
those netlists at the same corner. Jitter is an estimate from the ring's impulse sensitivity and
`.noise`, since ngspice's devices are silent in transient.

{{results}}

### Power by block

Power bench at tt of the same run: the whole transistor loop locked at 700 MHz in integer mode
with the spine into 1 pF, each block on a sensed supply branch behind the package's 1 nH and
0.5 Ohm.

{{power}}

### Integrated jitter by source

Jitter bench of the same run, model estimate on the extracted ring, integer mode from 10 kHz to
25 MHz. Each column gives the worst of the 400, 600 and 700 MHz carriers and that carrier's parts.

{{jitter}}

### Figures that no row judges

Printed by the benches of the same run, with the plan's aim where it sets one. The vco bench
counts ck from the operating point, so its bands read about 0.5 % above the settled tables that
the model uses.

{{plan}}

### MTIE, peak drop and jitter against carrier

These come from the loop model at tt with the committed typical parameters, from
{{sweep_run}}. The spread runs use a 7 % triangle at 50 kHz with DSSC on. The peak drop is taken
at 100 kHz RBW. The average detector is the row's figure, and the peak detector, which reads
about 17 dB for any triangle, is printed beside it. At 380 MHz the MTIE floor of one carrier
period plus 1.4 ns lies above the 4.2 ns that the MTIE row sets at 600 MHz.

{{sweep_mtie}}

Integrated jitter in integer mode with spread off, from 10 kHz to 25 MHz (estimate):

{{sweep_jitter}}

## Plots

Tuning curves of the eight bands at each corner on the extracted ring. The lines are the model
bench's fitted tables, which the loop model uses, and the dots are the vco bench's points at
0.45, 0.80 and 1.15 V. The control window is shaded and the 380 and 749 MHz bounds are dotted.

{{tuning}}

Lock transient of a `make loop CORNER=tt` run of the loop bench's deck, on the schematic before
the ring was drawn: 600 MHz at +3.5 % with swallows on, 9.58 ppm over the last 2 us, 2.63 ns
phase window, 2.33 ns TIE and 42 swallows with none miscounted.

{{plot doc/plots/lock_transient_tt.png}}

Phase noise by source at tt, an estimate from the committed typical parameters (schematic noise
fits) through the model's loop with its sampling delay (`benches/plot_phase_noise.py`).

{{plot doc/plots/phase_noise_tt.png}}

The drawn ring with its band bank (`make layout-plot`).

{{plot doc/plots/ring_layout.png}}

## Open items

Rows of the specification that are not met or not built carry their reason in the results
table. The plan's own figures and parts that are not met or not built yet:

{{open}}
