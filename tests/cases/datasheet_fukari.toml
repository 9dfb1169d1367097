# Datasheet test: the project's own row beside the locked part
include = "tests/cases/datasheet_fukari.limits.toml"

[[spec]]
name = "sampler_trim_step"
figure = "trim.trim_step_max_mv"
max = 2
unit = "mV"
about = "largest threshold step between adjacent trim codes"
