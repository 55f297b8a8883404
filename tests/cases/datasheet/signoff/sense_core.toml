include = "signoff/sense_core.limits.toml"

[[bench]]
name = "comp"
deck = "benches/comp.sp"
cell = "sense_core"

[[spec]]
name = "core_firing"
figure = "comp.tamp_ns"
min = 1.5
unit = "ns"
about = "GO to the replica firing the latch, extracted"
