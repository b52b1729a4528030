# three conditions of benches/sweep/sweep.toml: two with runs, ss_hot without

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "tt_m40"
process = "tt"
vdd = 1.2
temp = -40
