ring stage devices at @PHASES@ bias points of the cycle, drain current noise
.include @HEADER@
.include @NETLIST@

* Every copy of a stage device has its terminals held at the voltages the ring's first stage
* has at one phase of the cycle, so its whole channel noise flows through the drain's meter.
* The meters' currents are summed onto one output; the per-device parts of that output are
* then each device's own drain current noise.
@DEVICES@

Vin vin 0 dc 0 ac 1

.control
set num_threads=1
set filetype=ascii
op
noise v(@OUT@) vin dec 10 1k 1g 1
setplot noise1
write @RAW@
echo fit_done
.endc
.end
