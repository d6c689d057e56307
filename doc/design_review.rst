Design review
=============

This is the project's one review table. It holds the findings of the plan's review (R1 to R14),
the two cases of the second reading of the plan (SR1, SR2), the review of the first transistor
loop (V1 to V13), the review of the plan's changes after it (P1 to P5), the review of the model
and corners (M1 to M13), the review of those changes (Q1 to Q4), the review of the ring rework
(N1 to N5) and the review of the sign-off cost plan (S1 to S5). Each row gives the
failing case, its severity, the fix or the reason for none, and the test or run that covers it.
A row whose test or run is not built says so, and the item stands on the pending list.

Severity: *high* breaks a binding row or the loop itself, *medium* costs margin or a figure's
meaning, *low* is a matter of record or style.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
   * - R1
     - fb's shortest cycle is 10.5 ns at 380 MHz, so a 20 ns constraint lets failing fb paths pass
     - high
     - fb domain constrained at 9.5 ns; search counts at N_int + 1 so fb stays under 1.5 f_ref;
       ndiv straight from flops
     - ``make logic``: OpenSTA at ss_100C_1v60 with 5 % derate, fb at 9.5 ns (before layout);
       pnr bench: routed fb +1.49 ns at slow (``pnr_setup``)
   * - R2
     - ndiv changes inside the divider's sampling window and a half-changed word miscounts
     - high
     - mmd latches the word in two banks on its own edges; the logic changes the word 1 to 3 ns
       after fb, inside the stated setup window
     - ``benches/mmd.sp`` (a word change is counted whole from 0.08 to 0.19 ns after fb to
       0.01 to 0.09 ns before the next edge over tt, slow and fast); ``fit_blocks.py`` measures
       p = 2 on transistors at every corner in the model bench
   * - R3
     - fb counted in the REF domain counts the beat of fb against REF
     - high
     - fb-clocked counter with a REF window through two fb flops, read back with an
       acknowledge; the lock detector reuses it
     - ``tests/rtl/tb_ctrl_count.sv``: fb 0.5 to 2 times REF at swept phase with jitter, every
       count within 1 (logic bench)
   * - R4
     - the TIE accumulator runs ahead of the divider by the divider's latency
     - high
     - the accumulator takes the word through the same pipeline as ndiv, plus two cycles of
       lead for the request's REF retiming
     - model bench prints ``mtie_p_minus_ns`` and ``mtie_p_plus_ns`` beside ``mtie_ns``;
       ``tb_fbdom`` checks req against an exact TIE model every cycle for P = 1 and 2. The
       mmd fit on three slips of the banks' clocks (bank B on fb's falling edge, bank A on fb,
       bank A on fb's falling edge) gave p = 2, 2 and 1, and p - 1 leaves mtie met, so no
       single clock slip of the banks serves as the model's circuit fault. That fault
       (``fault-circuit-model``) draws the pump's reference diode with 40 units instead of 10:
       mtie reads 4.87, 5.46 and 4.30 ns at tt, slow and fast against 4.2. Reversed trim pins
       moved only stretch rows (loop_bandwidth 4.2 to 4.3 MHz, phase_margin)
   * - R5
     - MASH noise, requests launched from fb and loop lag add about 1.5 ns of MTIE
     - high
     - requests retimed onto REF; lag term from the triangle's direction and the loop gain
     - model bench prints MTIE with the lag term off and the dither off
       (``mtie_nolag_ns``, ``mtie_nodither_ns``); ``tb_ctrl_seq`` counts requests one for one
       across the crossing
   * - R6
     - gate-driven starving moves the tuning law with corner; hold taps span less than a band
       step
     - high
     - V-to-I with res_high_po degeneration, ladder taps 0.45/0.80/1.15 V, band chosen for
       [f_c, 1.07 f_c] with margin
     - vco bench at three corners (``band_overlap``, ``vco.gain_ratio_max``); the model's hop
       set crosses band edges; ``tb_ctrl_seq`` sweeps carriers 380 to 700 MHz
   * - R7
     - with no fb the fb-domain flops stay unknown and a count waits forever
     - high
     - asynchronous reset to a legal ratio, release through two fb flops; codes below 4 read
       as 4; watchdog sets cal_fail
     - ``tests/rtl/tb_reset.sv`` (row ``logic_reset``); ``tb_ctrl_seq`` cases with fb absent
       and a dead pump; model logic cases
   * - R8
     - locked cold then heated, the beta-multiplier currents move f by 35 %
     - medium
     - V/R biasing of ring and pump
     - stretch row ``drift_hold`` in the model bench, from the fits' ring temperature
       coefficient
   * - R9
     - spread stopped at its peak or changed mid-triangle steps FCW by 7 %
     - high
     - start, stop and depth changes act only at a triangle minimum; band always chosen for 7 %
     - ``tb_fbdom`` (stop mid-rise, words written mid-triangle); ``tb_ctrl_seq`` (depth change
       in lock); model logic cases (spread on, off and depth change)
   * - R10
     - the ring's fixed share carries bias noise; the sampling delay costs 7 degrees
     - medium
     - bias gate filter, V/R pump current, filter sized with the delay
     - model bench: bandwidth and phase margin with the delay; jitter bench: jitter by source
       including the bias block
   * - R11
     - first-to-last frequency error over 1 us reads about 96 ppm rms on a perfect lock
     - high
     - least-squares slope of edge time against index; integer mode for the corner runs
     - ``tests/test_meas.py``; its 1 us case is a listed miss (``r11-case-1us``)
   * - R12
     - oen gates OUT directly (runts); two toggles 5 ck cycles apart lose one
     - high
     - oen through two ck flops acting while ck and ck2 are low; requests retimed onto REF come
       at least one REF period apart, so a one-deep pending flag serves
     - the loop bench's ``swallow_miscount``; the output-stage bench (``out``): oen edges and
       request toggles swept in phase across a ck2 period, toggles 4.33 ck periods apart and a
       pair one REF period apart at 405 MHz; swallows equal toggles in each of the 10 samples at
       tt, slow and fast, least pulse 41.45 % (fast), oen acting 2.1 to 4.7 ck periods after
       its edge; the output-stage fault (``fault-circuit``) wires oen straight to the output
       mux, and the least pulse falls to 19.15 / 7.39 / 22.31 % at tt / slow / fast, a high
       pulse cut by an oen fall
   * - R13
     - vctrl at the rail drives the mmd past its top frequency and the loop latches
     - high
     - pump clamp; mmd counts to the ring's top frequency at the fast corner; on loss of lock
       spread stops, oen falls, hold at VMID, search again
     - ``benches/mmd.sp`` top-frequency case (1300, 1040 and 1600 MHz at tt, slow and fast, no
       miscount); ``tb_ctrl_seq`` loss of lock at the rail and relock; model logic case with
       vctrl kicked to the rail
   * - R14
     - transistor runs do not fit CI
     - medium
     - ms per step measured first; corners in parallel; each run's wall time printed
     - ``tools/bench_times.py`` prints every bench's wall time in CI
   * - SR1
     - a fractional carrier acquired at the integer ratio locks 5 % off, or below the band
     - high
     - from release the first-order accumulator runs, then the MASH, and lock and oen rise only
       after the counts agree with the MASH acting
     - ``tb_ctrl_seq`` checks the state order and the fb-domain modes 1 then 2
   * - SR2
     - a swallow-pulse bench driven at 50 % duty misses the ring's duty error
     - medium
     - the output-stage bench drives ck at both duty extremes and keeps the worst pulse
     - the output-stage bench drives ck at 44.7 and 55.3 % (tt), 46 and 54 % (slow), 43.5 and
       56.5 % (fast); the least pulse lies at the high extreme at every corner
   * - V1
     - the starving reference's flicker puts about 47 ps rms on the loop against 12
     - high
     - rework of the ring's bias chain at L of 1 um or more (the ring's next revision)
     - jitter bench ``jitter_int_ps`` by source at every corner; met since the ring rework
       (7.82 / 11.95 / 7.86 ps at tt / slow / fast), its parts over their shares (pending
       ``jitter-budget``)
   * - V2
     - no band margin for extraction; the vco bench used an ideal ib and a light ck load
     - high
     - vco bench takes ib from the bias block and loads ck with the mmd, div2 and sel inputs;
       the drawn ring comes with its extraction factor
     - vco bench with the bias block and the real loads at three corners, on the drawn ring's
       extraction (``make ring-netlist``) since the whole ring is drawn; band rows met
   * - V3
     - 997 MOSFETs make the whole loop too slow for CI
     - high
     - lean mmd and sel
     - mmd 331 to 268 and then 248 MOSFETs, sel 369 to 100, core 997 to 645; a 20 ns
       whole-loop run at tt took 15.0 ms a step before and 9.2 after with the 268-MOSFET mmd
       (side by side, same load); the 3.2 us loop bench took 9.1 ms a step with the 248-MOSFET
       mmd; the mmd stays over its 200 (pending ``mmd-budget``)
   * - V4
     - the mmd's word banks are dynamic and hold a whole fb cycle
     - medium
     - static flops for the word banks and extension flops
     - ``benches/mmd.sp`` case at ff, 125 C, 1.71 V, 380 MHz, N = 11, run as a plain deck with
       the kit's mismatch (seeds 1 to 3): every cycle 11
   * - V5
     - the selector's record disagrees with the committed circuit at slow
     - medium
     - rerun the selector's block deck at slow, 749 MHz, 46 % and 54 % duty
     - the selector's design deck (since replaced by the output-stage bench) with the new
       selector at slow, 749 MHz: 12 swallows for 12 toggles at 46 % and 54 % duty, least pulse
       47.0 and 44.7 %; the open row was dropped
   * - V6
     - the MASH stays fractional after the fraction goes to zero, a 25 MHz limit cycle
     - high
     - clear the MASH only on entry into integer mode and reload its odd seed
     - ``tb_fbdom``: ndiv = N_int from the third edge after entry, also near a triangle peak
   * - V7
     - the TIE path misses 9.5 ns by 17 ns at ss_100C_1v60
     - high
     - the register holds TIE less the lag less one period, so the decision is a sign bit and
       both addends are registered; mapped with Yosys's own adders
     - ``make logic``: fb setup slack at ss_100C_1v60 with 5 % derate, before layout
   * - V8
     - the fb-domain bench cannot see the noise shaping
     - high
     - PSD of ndiv - N against \|1 - z^-1\|^6/(12 f_ref), every octave within 3 dB from
       10 kHz to 10 MHz
     - logic bench (``mash_psd.py`` on ``tb_fbdom``'s record); the logic fault drops the third
       stage and must fail it
   * - V9
     - idle tones at fractions 0.25 and 0.125
     - medium
     - odd seed in the first accumulator, reloaded at every clear
     - logic bench: highest bin within 12 dB of the shape at 0.25 and 0.125
   * - V10
     - the TIE accumulator counts reset words and loses negative TIE
     - medium
     - signed accumulator, cleared when dssc rises; dssc only in lock
     - ``tb_fbdom`` V10 case; ``tb_ctrl_seq`` spread and dssc monitor
   * - V11
     - measurements accept NaN and return a figure
     - medium
     - every measurement rejects non-finite input with ``MeasError``
     - ``tests/test_meas.py``, ``tests/test_step.py``, ``model/tests/test_measure.cpp``
   * - V12
     - headers, two documentation folders, a split review table, scratch decks beside benches
     - low
     - no headers on netlists (notes in ``doc/notes.md``), one ``doc/`` folder, this table,
       scratch decks removed
     - reading
   * - V13
     - the loop bench's arguments are written twice
     - low
     - the loop bench's reference, ratio, carrier and stop time stand in its deck, and the post
       step reads them from the run's deck (an option that disagrees is an error)
     - ``tests/test_loop_post_deck.py``; reading
   * - P1
     - a MASH clear on a zero fraction fires at every triangle minimum and walks TIE
     - high
     - no clear on a zero fraction; the accumulator sums exactly the word the MASH sees
     - ``tb_fbdom``: 600 MHz, 7 %, 20 triangle periods, \|sum(ndiv - FCW)\| within 2
   * - P2
     - registering FCW - N_c does not shorten the carry chain
     - high
     - Yosys's own adders (``-noabc``) and registered addends; no segment split was needed
     - ``make logic`` slack; pnr bench (``pnr_setup``, routed)
   * - P3
     - the V-to-I's input cannot keep 0.3 V of overdrive at 1.71 V
     - medium
     - the Vov rule on the mirrors only; the V-to-I at L of 1 um with area (the ring's next
       revision)
     - vco bench ``gain_ratio_max`` at the corners
   * - P4
     - the MOSFET caps do not add up
     - medium
     - mmd at most 200, sel at most 150, whole loop at most 650
     - the counts and ms per step under V3: sel and the whole loop within their caps, the mmd
       not (pending ``mmd-budget``)
   * - P5
     - the extraction factor compresses the bank, not only the top band
     - high
     - bank units sized with the extracted load (the ring's next revision)
     - vco rows on the extracted ring (not drawn yet, pending ``layout``)
   * - M1
     - the ring's stages, not only its starving reference, miss the jitter (40.3 ps at tt)
     - high
     - the reworked ring: stages 4x wider at minimum L, starvers and reference at l 1.5 with 2.2
       times a stage's current in the reference, cascoded mirror, fixed share from the V/R bias,
       filtered shifter and cascode bias
     - noise fits and the model's jitter by source (jitter bench, row ``jitter_int``, estimate,
       worst of 400, 600 and 700 MHz); the budget's parts stand over their shares at slow and
       fast (pending ``jitter-budget``)
   * - M2
     - the ring's nodes carry no wire load, and 3 fF already breaks the slow top band
     - high
     - one stage of the reworked ring with its bank share drawn and extracted first
       (``layout/ring.tcl``); the reworked ring carries its node loads and the inter-stage wire
       estimates, with the bank refitted on the loaded nodes
     - the whole ring drawn (``layout/ring.tcl``, ``signoff run signoff/ring.toml``: DRC and LVS
       clean); every bench simulates its extraction, and the vco bench reads the slow top band
       at 830.5 MHz on it (10.9 % over 749)
   * - M3
     - the ring follows its supply (481 MHz/V static)
     - high
     - in the reworked ring: fixed share from the V/R bias, cascoded mirror, local decoupling
     - vco bench ``push_mhz_per_v`` at three corners: 261 to 281 MHz/V against the 100 aim
       (pending ``ring-push``)
   * - M4
     - the pump's replica amplifier runs out of output range at low vctrl (9.4 % at 0.35 V)
     - high
     - not fixed: smaller sources left the amplifier 0.19 V of headroom at trim 0 and 30 % of
       mismatch at trim 15; a folded-cascode amplifier gave 0.03 % at fast_hot, but the agree
       bench at fast read 31.7 % against 7.3 % with the first amplifier; a third run of both with
       the pump's nodes saved found vgp equal within 0.1 mV and the miss in a 10 ps bump of the
       locked tail against a 9.6 ps settling band, so the pump keeps its first amplifier until
       the agree bench resolves it
     - ``make crossings`` of commit 0a24bf9 (folded cascode, 0.03 %) and the earlier runs with
       the first amplifier (9.37 % at 0.35 V, 5.96 % at 0.40 V at fast_hot); the agree bench at
       fast with each amplifier (pending ``crossings``)
   * - M5
     - the selector's output selects o2 and x are dynamic
     - medium
     - a weak static latch on o2 and x (8 MOSFETs, sel 108)
     - the output-stage bench at 749 and 405 MHz at both duty extremes, 10 mismatch samples at
       tt, slow and fast, and at fast-hot and slow-cold by ``signoff sim --at``: swallows equal
       toggles in every sample, least pulse 40.44 % at fast-hot; 380 MHz and a stopped ck are
       not run, and r1, r2 and o1 stay dynamic (pending ``sel-static``)
   * - M6
     - the peak search misses where a DSSC output carries its energy
     - medium
     - the search runs over f_c(1 - d) to f_c(1 + 2d)
     - ``model/tests/test_measure.cpp``: a line at the top of the spread is found
   * - M7
     - the spectrum is not the pulse train's, and the detector is not stated
     - medium
     - spectrum summed from the edge times; average detector for the row, peak detector printed
     - ``test_measure``: a train missing every m-th edge has its line at (m - 1)/m
   * - M8
     - at 700 MHz the band search counts against the wrong ratio (15 against 14)
     - high
     - one limit ``NS_MAX = 15`` for the sequencer's N_s and the fb domain's integer clamp
     - ``tb_ctrl_seq``: ndiv equals N_s in every search count at 700 MHz and the band holds
       [f_c, 1.07 f_c]; ``tb_fbdom`` integer clamp at 15
   * - M9
     - an old triangle can outlive a hop
     - high
     - leaving MASH mode stops the triangle at once; it restarts at a minimum after the new lock
     - ``tb_ctrl_seq``: hop 700 to 380 MHz under a 20 kHz triangle (in the rise and at the
       peak) stays within 7 % of the new carrier; stop after a loss of lock
   * - M10
     - two MASH mutants (even seed, integer mode keeping s1) survive the tests
     - medium
     - a case reading the MASH state after integer mode; an idle-tone case at 2^-10
     - logic bench: both mutants fail it (1 and 2 failures, run on copies), today's logic passes
   * - M11
     - the fb timing margin exists only with the fast adders; reset release without recovery
       slack
     - high
     - the flow keeps the fast-adder map and the speed script (``SYNTH_ARGS = -noabc``, its
       default Kogge-Stone map and adder cells, ``ABC_AREA = 0``); recovery and removal reported
     - ``make logic``: fb +2.29 ns, clk_ref +7.27 ns at ss_100C_1v60; pnr bench on the routed
       logic: setup +1.49 ns (fb, slow), recovery +5.80 ns, hold +0.09 ns (removal, fast)
   * - M12
     - MTIE rises to the floor at the low end of the range
     - medium
     - MTIE and peak drop against carrier recorded; the jitter row takes the worst of 400, 600
       and 700 MHz
     - ``make sweep`` (``doc/sweep.md``, model at tt), carried into the datasheet by
       ``make datasheet``
   * - M13
     - CI passes only on a fast machine
     - high
     - no bench niced below another; pools of two ngspice a bench; the agree bench fits one band's
       table on preset codes; df/dib left to the vco bench; time-outs at least 2.5 times the
       measured wall time
     - CI prints each run's wall and CPU time and their sums (``tools/bench_times.py``); the
       fresh-clone CI run's wall time stays above the 30 min aim (pending ``ci-time``)
   * - Q1
     - a peak detector judging the row would make it impossible
     - medium
     - the row keeps the average detector; ``peak_drop_peak_db`` is printed, not judged
     - ``test_measure``: a linear chirp reads 10 log(2 pi sigma^2 k) on the peak detector
   * - Q2
     - a wider ring alone may not close the jitter budget
     - high
     - the stage noise split by device before sizing (``noise_detail.txt``); starvers and
       reference long, stages 4x at minimum L (reworked ring)
     - noise fits at three corners, per device at 1 MHz (M1)
   * - Q3
     - the ring's bias nodes are poles inside the loop
     - medium
     - the ring's control-path pole fitted from a 10 mV vctrl step (``ring.pole_hz``); the model's
       ring follows vctrl through it and the linear loop counts it
     - ``model/tests``: a pole at infinity leaves the loop unchanged, 20 MHz costs 5.71 deg at
       2 MHz; vco bench ``pole_mhz``; 27.5 MHz at slow against 50 (pending ``ring-pole``)
   * - Q4
     - the new device rules take headroom from the top band at slow and 1.71 V
     - high
     - in the reworked ring: XMPD at Vov 0.144 V (lvt, wide), XSN and XMND at Vdsat 0.232 V at
       slow and 1.15 V
     - operating point of the reworked ring at slow, 1.15 V: met; at slow-cold its shifter's
       source falls into triode (pending ``ring-rework``)
   * - N1
     - CI fits 120 min only on a fast machine, with five benches and two faults still to come
     - high
     - budgets in r, the CPU time of a fixed speed deck; the jitter rows in a bench of their own,
       so the model fault reruns no noise fits; tuning tables from one ramped run a band and the
       agree bench's two steps in two runs side by side were built and not kept (design failures)
     - ``make speed`` and ``tools/bench_times.py``: CI prints r, each run's wall and CPU in r and
       the totals against the budgets; the budgets are not met yet (pending ``ci-time``)
   * - N2
     - the jitter row holds at slow by 0.05 ps before any layout
     - high
     - the mirrors and stages brought to their shares on the drawn ring, aiming at 10 % margin at
       every corner on the extracted ring
     - jitter bench by source on the drawn ring: 11.29 ps at slow (5.9 % margin), the mirrors,
       reference and V-to-I within their shares after the bias rework, the stages at 8.67 ps
       against 7 (pending ``jitter-budget``)
   * - N3
     - the agree lock figures read the frequency step's tail, so an earlier window fails the row
       with no change to the design
     - medium
     - the lock window stays 1 us long and opens at least 0.2 us after the frequency step
     - agree bench: its one run keeps the frequency step at 1.2 us and reads the lock rows over
       1.4 to 2.4 us
   * - N4
     - an off bank unit's lower plate floats, so the ring creeps 630 ppm in 2 us after a band
       change
     - medium
     - a pull-up with little gate area, drawn with the ring
     - each plate pulled to vdd by a res_xhigh_po of l 40, drawn with its unit; the vco bench's
       ``creep_ppm`` from 0.2 to 0.7 us after a change from code 0 to 7 reads 41.6 ppm at slow
       on the drawn ring (1,104 ppm without pull-ups on the schematic); the plate's swing above
       vdd is pending ``ring-plate-swing``
   * - N5
     - supply ripple is in no bench
     - medium
     - the power bench prints the 50 MHz ripple on vdd through a stated supply impedance and the
       spur it makes through the measured push
     - power bench at tt (printed, not judged): through 1 nH and 0.5 Ohm with the cell's own
       4.9 pF, 0.022 mV of 50 MHz on vdd and 326 MHz/V of push on band 6 give -83.0 dBc (drawn
       ring, one ``signoff sim`` run); vdd swings by 289 mV p-p at ck's harmonics, which no row
       bounds
   * - S1
     - the listed levers could not reach the first budget
     - medium
     - budgets set from the levers' own arithmetic (CPU at most 300 r, wall at most 55 r); each
       bench trims its own fits, since benches share no results
     - CI's printed totals; not met, since the ramped tables cost as much as the stepped ones,
       the two-run agree bench costs more CPU than one run, and the jitter bench refits the blocks
       its loop needs (pending ``ci-time``)
   * - S2
     - a near-lock agree run would change the meaning of the lock rows
     - medium
     - both agree runs start from preset codes with a phase error, and each prints its frequency
       error before its step
     - not built: the two-run agree bench missed agree_freq_step at slow and fast with the ramped
       tables and is not kept, so the agree bench keeps its one run from preset codes with 1 ns of
       phase error (design failures)
   * - S3
     - a ramped table reads its ends short of the window
     - medium
     - vctrl dwells at least five control-path time constants at each end and fmin and fmax are
       read there; the pole stays among the model bench's fits
     - not built: the ramped tables (within 0.13 % of stepped points at tt, slow and fast, with
       a dwell check of five fitted lag time constants) are not kept, since they cost as much CPU
       as the stepped points and moved the agree bench's preset (design failures)
   * - S4
     - a unit taken from the loop bench moves with its netlist
     - medium
     - r from a fixed speed deck of kit cells alone, run alone before ``signoff run``
     - ``make speed`` (``benches/speed.sp``); CI prints r first
   * - S5
     - time-outs at 2.5 to 3 times a fast machine's wall repeat M13
     - medium
     - every time-out at least 2 min for each r of its bench's wall
     - ``tools/bench_times.py`` prints every bench whose time-out in ``signoff/urbel.toml`` is
       below that
