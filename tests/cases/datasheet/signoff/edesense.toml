include = "signoff/edesense.limits.toml"

[[cell]]
name = "sense_core"
layout = "build/layout/{cell}.gds"

[[bench]]
name = "read"
deck = "benches/read.sp"

[[bench]]
name = "sense"
deck = "benches/sense.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
cell = "sense_core"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
cell = "sense_core"

[[spec]]
name = "read_current_high"
figure = "sense.iread_max_ua"
max = 15.45
unit = "uA"
about = "Greatest read current of the column sources at firing"

[[bench]]
name = "logic"
command = "sh tb/run.sh"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "checks"
about = "Failed checks of the sequencer bench"

[[bench]]
name = "model"
command = "python3 model/edesense_model.py"
