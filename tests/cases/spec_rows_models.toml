# The configuration of spec_rows.toml with kind models, where a row met on the schematic is met.
kind = "models"
include = "tests/cases/spec_rows.limits.toml"
name = "demo"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
about = "open-loop gain | at 1 kHz"

[[spec]]
name = "far"
figure = "amp.gain_db"
min = 60
unit = "dB"
about = "open-loop gain reached as a stretch aim"
stretch = true
