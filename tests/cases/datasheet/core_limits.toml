# Small limits file of the core for the datasheet's tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "core_law"
figure = "core.law_err_pct"
cell = "vintar_sqdiv"
min = -2.0
max = 2.0
unit = "%"
about = "law error of the core"
