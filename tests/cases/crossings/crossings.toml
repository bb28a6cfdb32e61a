kind = "models"
kit = "ihp-sg13g2"

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[bench]]
name = "comparator"
deck = "benches/comparator.sp"

[[spec]]
name = "ota_gain"
figure = "ota.gain_db"
min = 66
unit = "dB"

[[spec]]
name = "ota_current"
figure = "ota.current_ua"
unit = "uA"
stretch = true

[[spec]]
name = "comparator_decision"
figure = "comparator.decision_ns"
max = 10
unit = "ns"
