# Made-up configuration for the datasheet filler's tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[library]
cells = ["bias", "ring_core"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "ring"
command = "python3 benches/ring.py"
cell = ["bias", "ring_core"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["bias"]

[[spec]]
name = "freq_low"
figure = "ring.f_low_mhz"
max = 450
unit = "MHz"
about = "lowest frequency"

[[spec]]
name = "margin"
figure = "ring.margin_mv"
min = 0
unit = "mV"
samples = 3
corners = ["tt"]
about = "least pump margin"

[[spec]]
name = "bandwidth"
figure = "model.bandwidth_mhz"
min = 0.8
max = 2.4
unit = "MHz"
at = {temp = [-40, 125]}
about = "crossover (model)"

[[spec]]
name = "power"
figure = "power.ip_mw"
max = 16
unit = "mW"
corners = ["tt"]
about = "whole IP | in lock"
