[[corner]]
name = "tt"

[[spec]]
name = "gain"
figure = "ota1_ac.dc_gain_db"
min = 60
unit = "dB"

[[spec]]
name = "spread"
figure = "integ1_offset.offset_mv"
min = -3
max = 3
unit = "mV"

[[spec]]
name = "missing"
figure = "model_sndr.sndr_db"
min = 78
stretch = true
unit = "dB"

[[bench]]
name = "ota1_ac"
