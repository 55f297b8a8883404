kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "core_energy"
figure = "comp.energy_fj"
max = 300
unit = "fJ"
about = "Energy per decision of the drawn core"
