# Cut-down limits file: one pair and one resistor array
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "pair_offset_small"
figure = "pair.offset_small_mv"
min = -0.3
max = 0.3
unit = "mV"
cell = "velta_pair_small"
about = "input offset of the pair"

[[spec]]
name = "pair_offset_spread_small"
figure = "pair.offset_small_mv"
unit = "mV"
cell = "velta_pair_small"
samples = 40
statistic = "sigma"
stretch = true
about = "mismatch, one sigma"

[[spec]]
name = "res_ratio_error_small"
figure = "res.ratio_error_small_pct"
min = -0.2
max = 0.2
unit = "%"
cell = "velta_res_small"
about = "resistance against the drawn ratio"

[[spec]]
name = "res_ratio_error_spread_small"
figure = "res.ratio_error_small_pct"
unit = "%"
cell = "velta_res_small"
samples = 40
statistic = "sigma"
stretch = true
about = "mismatch, one sigma"
