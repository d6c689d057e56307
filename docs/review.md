# urbel review table

Each finding of the design review of the plan (R1 to R14), and the test or run that covers it
in the project as it stands, or "not built yet" with the part that will carry it. A finding is
marked covered only where that test or run exists and was run; partial coverage says what is
missing.

| id | finding (short) | covered by | state |
|---|---|---|---|
| R1 | fb domain is not a 20 ns clock | fb-domain logic: ndiv straight from flops (`rtl/urbel_mash.sv`), ndiv within 4..18 checked by the Icarus bench (`tests/rtl/tb_fbdom.sv`); the 9.5 ns constraint and the OpenROAD run, and the logic bench with fb at 2x, are not built yet (pnr flow script, logic bench) | partly covered |
| R2 | ndiv changes inside the divider's sampling window | `spice/mmd.sp` latches the word in two banks (bank A on fb's rising edge, bank B one ck later), latency p = 2; the block deck `benches/mmd_dev.sp` swept the change time of 11 to 12, 12 to 13 and 15 to 16 across the cycle at tt (0.3 ns steps) and 11 to 12 at slow and fast (0.6 ns): every cycle old or new ratio from 0.05 ns after fb to 0.35 ns before the next fb edge; inside the last 0.32 to 0.14 ns a multi-bit change can read mixed (listed in docs/failures.md). Not a sign-off row yet | partly covered |
| R3 | fb counted in the REF domain | not built yet: the band-search and lock counters come with the reference-domain logic | not built yet |
| R4 | TIE accumulator runs ahead of the divider | `rtl/urbel_tie.sv` delays the word by the MASH pipeline plus p (parameter P = 2, the mmd's measured latency); the Icarus bench checks the first request's cycle for P = 1 and P = 2; the whole transistor loop (`benches/loop.sp`) runs with the same P. The model run with p-1, p, p+1 is not built yet (model) | partly covered |
| R5 | MTIE budget missed three terms | the loop bench prints TIE p-p at OUT on transistors at tt (`loop.tie_pp_ns`); MTIE by parts (dither, lag term, corners) needs the model and the triangle, not built yet; requests are not yet retimed onto REF (reference-domain logic not built) | not built yet |
| R6 | band tuning law moves with corner | `spice/ring.sp` tunes through a res_high_po-degenerated V-to-I with the fixed share from a ladder of the same resistor type; `spice/cp.sp` holds the 0.45/0.80/1.15 V taps; the vco bench prints least overlap and gain max/min at each corner (`vco.overlap_min_pct`, `vco.gain_ratio_max`); the model's carrier sweep is not built yet | partly covered |
| R7 | start-up and reset with no fb | fb-domain flops reset asynchronously to ndiv = 12 and released through two fb flops, checked by the Icarus bench with fb stopped; the mmd reads codes below 4 as 4 (`spice/mmd.sp`); sel drops pending requests while oen = 0 (`spice/sel.sp`); the watchdog and cal_fail come with the reference-domain logic, not built yet | partly covered |
| R8 | locked cold, then heated | V/R biasing in `spice/bias.sp` and the ring's V-to-I; the drift of f at fixed vctrl over -40..125 C is a block run of the ring, not a sign-off row yet; the model's drift run is not built yet | partly covered |
| R9 | spread changed mid-triangle | not built yet: the triangle profile and its start/stop/depth rules come with the reference-domain logic and the model | not built yet |
| R10 | jitter budget missed bias noise and sampling delay | ring bias gate filtered in `spice/ring.sp` (res_high_po and MIM); `spice/lf.sp` sized with the T_ref/2 delay (linear calculation in its header: 58 degrees with the delay); the jitter estimate with the bias term is not built yet (model) | partly covered |
| R11 | frequency error drowned in MASH noise | `meas/loop.py` uses the least-squares slope; `tests/test_meas.py` holds the case: the first-to-last estimator misses 50 +- 5 ppm in every 1 us window; the least-squares estimator holds it in 17 of 32 windows only (a listed miss, `r11-case-1us`), 2.5 ppm rms over 2 us, the loop bench's window | covered, with a listed miss |
| R12 | output-stage crossings | `spice/sel.sp`: request/acknowledge toggles with a pending count synchronised on ck, oen through two ck flops acting while ck and ck2 are low; the whole loop counts swallows against requests (`loop.swallow_miscount`); the out bench with oen swept and two toggles 5 ck cycles apart at 405 MHz is not built yet (out bench) | partly covered |
| R13 | divider overspeed latch after loss of lock | `spice/cp.sp` clamps vctrl; `spice/mmd.sp` is sized to count at the ring's top frequency at the fast corner (block deck); the model's kick-to-rail run and the relock sequence are not built yet | partly covered |
| R14 | transistor runs against CI time | ms per step measured on a 20 ns whole-loop run before the long runs (see the results table); CI prints each bench's wall time (`tools/bench_times.py`); the agree bench is not built yet | covered for the loop bench |
