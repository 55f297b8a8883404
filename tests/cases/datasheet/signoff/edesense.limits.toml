kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[spec]]
name = "bits_correct"
figure = "read.bit_errors"
max = 0
unit = "bits"
about = "Bits read wrong from the 32-fuse pattern"

[[spec]]
name = "sense_margin"
figure = "sense.min_diff_mv"
min = 30
unit = "mV"
about = "Least bitline-to-reference differential at the band edges"

[[spec]]
name = "comparator_offset"
figure = "offset.vos_mv"
max = 6
unit = "mV"
samples = 50
statistic = "sigma"
about = "Comparator input-referred offset, sigma"

[[spec]]
name = "model_match"
figure = "model.sense_err_pct"
max = 10
unit = "%"
about = "Error-and-noise model against the transistors"

[[spec]]
name = "comparator_noise"
figure = "noise.vn_mv"
max = 0.5
unit = "mV"
stretch = true
about = "Comparator input-referred noise, rms"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 85
