# Datasheet test: the drawn blocks' locked part
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "interp_inl"
figure = "interp.inl_deg"
max = 15
unit = "deg"
about = "interpolator integral nonlinearity over 64 codes, extracted"
