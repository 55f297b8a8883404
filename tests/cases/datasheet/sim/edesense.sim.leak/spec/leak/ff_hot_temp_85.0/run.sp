* run at ff, 1.32 V, 85 C, res bcs, cap bcs, hbt bcs
.option seed=1 method=gear reltol=1e-4
.temp 85.0
.param vdd=1.32
.include cells.spice
