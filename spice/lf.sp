* lf: urbel loop filter, second-order passive
*
* vctrl -- R1 -- n1 -- C1 -- vss, and C2 from vctrl to vss.
* R1 = 2 units of res_high_po w=1 l=34.6 (11.6 kOhm each at typical): 23.2 kOhm, the same unit
* resistor that sets the pump current in bias, so Icp*R1 is a resistor ratio times vdd.
* C1 = 8 units of cap_mim_m3_1 31.5 x 31.5 um (2.0 pF each, 2.02 fF/um^2 measured): 16.0 pF.
* C2 = one unit 18.6 x 18.6 um: 0.70 pF; the pump adds 60 fF at vctrl (measured) and the ring's
* input and the wiring some 40 fF more, for about 0.8 pF in all.
* Area: MIM about 8,280 um^2.
* Loop (linear calculation over the kit's R and C, pump_dev_lf: Icp*R1 = 0.257*vdd as bias and cp
* make it, Kvco/N 28.5 MHz/V, 0.1 pF of pump and ring load): typical 1.99 MHz crossover, phase
* margin 65.3 degrees without and 58.1 degrees with the 10 ns (T_ref/2) sampling delay; slow
* 1.86 MHz, 64.8 / 58.1 degrees; fast 2.14 MHz, 64.7 / 57.0 degrees. Zero 0.43 MHz, pole 9 MHz.
* For C1/C2 = 20 this zero placement is the best within 0.1 degree; more margin needs a larger
* ratio (25: 60.6 degrees, 30: 62.4 degrees with the delay, C1 +10-20 %).
* Bottom plates (the metal-3 side, second pin) go to vss.
.subckt lf vctrl vss
XR1A vctrl r1m vss sky130_fd_pr__res_high_po w=1 l=34.6        $ R1, first half
XR1B r1m n1 vss sky130_fd_pr__res_high_po w=1 l=34.6           $ R1, second half
XC1A n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5            $ C1: 8 units of 2.0 pF
XC1B n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1C n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1D n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1E n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1F n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1G n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC1H n1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6          $ C2: 0.70 pF (0.8 pF with the pump and ring loads)
.ends lf
