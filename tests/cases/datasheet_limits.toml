# Small limits file for the datasheet table tests

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 85
unit = "dB"

[[spec]]
name = "settling"
figure = "step.settle_ns"
max = 80
unit = "ns"

[[spec]]
name = "drain"
figure = "op.drain_v"
min = 0.2
max = 0.3
unit = "V"

[[spec]]
name = "snr"
figure = "model.snr_db"
min = 66
unit = "dB"
