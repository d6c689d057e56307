Design review: cases that held for the plan
============================================

Cases found in a second reading of the plan and the specification (no simulation was made for
them then). Each entry says what fails, where the project carries the rule, and what shows it.

1. A fractional carrier acquired and flagged at the integer ratio
------------------------------------------------------------------

If the modulator is held until lock with ndiv fixed at N_int, the loop settles at
N_int x 50 MHz, not at the carrier: at 475 MHz (N = 9.5) it locks at 450 MHz, fb equals REF,
lock is flagged and oen rises with OUT 5 % low; only then does the MASH move the ring. Hop
settling and the lock flag are timed apart, so both rows could pass while lock was flagged
5 % away. At 399 MHz (N = 7.98) the loop is sent to 350 MHz, below a band that stops at
380 MHz, and lock never comes.

Rule for the sequencer (not built yet; listed in the pending list as ``lock-before-fraction``):
from release until lock, ndiv comes from a first-order accumulator on N_int / N_int + 1 (so fb is
never far from REF), then the MASH runs, and lock and oen rise only after the loop has settled
with the MASH acting. The fb-domain logic as built already runs the MASH from reset release,
with no hold, so the transistor loop bench acquires the fractional ratio itself.

2. The swallow-pulse bench must include the ring's duty error
-------------------------------------------------------------

The swallow-pulse budget takes 53 ps from the half period for the ring's duty error of up to
+-4 %. An output-stage bench driven by a 50 % clock would not see it: with 120 ps of skew and
mismatch in div2 and sel, a 50 % ck gives 547 ps (41 %, a pass) where a 46 % ring gives 494 ps
(37 %, a miss). Rule: the oscillator bench reports ck's duty at every corner (it prints
``duty_err_pct``), and the output-stage bench drives ck at both duty extremes (46 % and 54 % until
the measured figure with mismatch replaces them) and keeps the worst pulse. The output-stage
sign-off bench is not built yet; the rule stands on the pending list as ``out-bench-duty``.
