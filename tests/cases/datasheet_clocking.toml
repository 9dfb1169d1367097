# Datasheet test: the drawn blocks' configuration
include = "tests/cases/datasheet_clocking.limits.toml"
