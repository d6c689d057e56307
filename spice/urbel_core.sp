.subckt urbel_core vdd vss en ref band0 band1 band2 trim0 trim1 trim2 trim3 hold hsel0 hsel1
+ ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 req oen fb ck out

* bias: beta multiplier, 10 uA into each of the pump and the ring
xbias vdd vss en ib_cp ib_ring bias
* reference and feedback into the phase-frequency detector
xpfd  vdd vss ref fb up upb dn dnb pfd
* current-steering pump with trim, hold ladder and clamp, into the loop filter on vctrl
xcp   vdd vss up upb dn dnb trim0 trim1 trim2 trim3 hold hsel0 hsel1 ib_cp vctrl cp
xlf   vctrl vss lf
* ring oscillator with its 3-bit band bank
xring vdd vss vctrl band0 band1 band2 ib_ring ck ring
* multi-modulus divider, ratio word straight from the logic's flops
xmmd  vdd vss ck ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 fb mmd
* output stage: divide-by-2, swallow selector, spine buffer into the clock spine
xdiv2 vdd vss ck ck2 div2
xsel  vdd vss ck ck2 req oen sel_out sel
xspn  vdd vss sel_out out spine

* estimated wire loads (2 fF per 10 um)
cw_ck     ck      vss 20f   $ ring to mmd, div2 and sel: about 100 um
cw_ck2    ck2     vss 4f    $ div2 to sel: about 20 um
cw_fb     fb      vss 10f   $ mmd to pfd and the logic's input: about 50 um
cw_ref    ref     vss 10f   $ reference pin to pfd: about 50 um
cw_up     up      vss 2f    $ pfd to pump: about 10 um each
cw_upb    upb     vss 2f
cw_dn     dn      vss 2f
cw_dnb    dnb     vss 2f
cw_vctrl  vctrl   vss 6f    $ pump, filter and ring: about 30 um
cw_ibcp   ib_cp   vss 20f   $ bias to pump: about 100 um
cw_ibring ib_ring vss 20f   $ bias to ring: about 100 um
cw_selout sel_out vss 2f    $ selector to spine: about 10 um
.ends urbel_core
