# Small configuration for the datasheet script's tests
name = "estrab"
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[library]
cells = ["estrab_input", "estrab_fold"]
schematic = "circuits/{cell}.spice"

[[cell]]
name = "estrab_input"
layout = "build/gds/estrab_input.gds"

[[bench]]
name = "gm"
deck = "benches/gm.sp"

[[bench]]
name = "trim"
command = "python3 benches/trim.py"
cell = ["estrab_input", "estrab_fold"]

[[spec]]
name = "gm_flat"
about = "Input-stage gm deviation from its mid-rail value"
figure = "gm.deviation_pct"
unit = "%"
max = 20

[[spec]]
name = "gm_low_supply"
about = "Least input-stage gm at 1.62 V"
figure = "gm.minimum_pct"
unit = "%"
min = 60

[[spec]]
name = "offset_before_mid"
about = "Offset before trim at VDD/2, reported"
figure = "trim.before_mid_mv"
unit = "mV"
stretch = true

[[spec]]
name = "offset_after_mid"
about = "Offset after trim at VDD/2, reported"
figure = "trim.after_mid_mv"
unit = "mV"
stretch = true

[[spec]]
name = "model_offset"
about = "Model pre-trim offset against the transistors"
figure = "model.offset_error_mv"
unit = "mV"
max = 0.15
