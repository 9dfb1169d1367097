# Antenna repair on the global routes again, with a margin on every ratio.
# Detailed routes differ from global ones, and every net that breaks the rule
# after detailed routing costs a full pin access and another pass of the router
# (routed_antennas.tcl), so nets near the limit get their diode here.
repair_antennas -ratio_margin $::env(RX_DIGITAL_ANTENNA_MARGIN) -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
