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
