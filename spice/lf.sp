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
