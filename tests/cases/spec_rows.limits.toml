# Limits included by spec_rows.toml; the second row has no about, so the table names it.
[[spec]]
name = "vout"
figure = "main.vout"
min = 1.0
unit = "V"
about = "output voltage into 1 uA"

[[spec]]
name = "draw"
figure = "main.draw_na"
max = 250
unit = "nA"
