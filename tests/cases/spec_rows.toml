# A configuration for the tests of .ci/spec_rows.py: two rows here, two in its included limits.
kind = "analog"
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
