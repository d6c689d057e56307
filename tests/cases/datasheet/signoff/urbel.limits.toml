kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "mtie"
figure = "model.mtie_ns"
max = 4.2
unit = "ns"
about = "MTIE at 600 MHz, 7 % at 50 kHz"

[[spec]]
name = "peak_drop"
figure = "model.peak_drop_db"
min = 20
unit = "dB"
about = "fall of the fundamental peak"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 1.5
max = 2.5
unit = "MHz"
stretch = true
about = "open-loop unity-gain frequency"

[[spec]]
name = "ref_spur"
figure = "pump.ref_spur_dbc"
max = -35
unit = "dBc"
about = "reference spur | integer mode"

[[spec]]
name = "swallow_pulse"
figure = "out.min_pulse_pct"
min = 40
unit = "%"
about = "least pulse around a swallow"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 14
unit = "mW"
corners = ["tt"]
about = "all analog blocks locked at 700 MHz"
