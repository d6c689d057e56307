ring bias chain and bias block noise at the operating point, band @BAND@, vctrl @VCTRL@ V
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 1k
Xbias vdd 0 en ib_cp ib_ring bias
XMLCP ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10
* meter on the bias block's output
Vib ib_ring ib_meter 0
Hib oib 0 Vib 1

* vctrl held: its own noise (pump, R1) reaches the ring through the loop
Vctl vctrl 0 @VCTRL@
Vb0 b0 0 @VB0@
Vb1 b1 0 @VB1@
Vb2 b2 0 @VB2@
Xring vdd 0 vctrl b0 b1 b2 ib_meter ck ring
Cck ck 0 20f

* starving gates held at their mean over the cycle: the meters read the bias chain's noise
* current into each (its Norton current), which the gates' impulse sensitivity turns into phase
Vgp xring.gp 0 @VGP@
Hgp ogp 0 Vgp 1
Vgn xring.gn 0 @VGN@
Hgn ogn 0 Vgn 1

Vin vin 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
op
let ib_dc = i(vib)
echo "NOISEFIT ib $&ib_dc"
noise v(ogp) vin dec 10 1k 1g 1
setplot noise1
write @RAW_GP@
noise v(ogn) vin dec 10 1k 1g 1
setplot noise3
write @RAW_GN@
noise v(oib) vin dec 10 1k 1g 1
setplot noise5
write @RAW_IB@
echo fit_done
.endc
.end
