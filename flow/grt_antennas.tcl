# Antenna repair on the global routes again, with a margin on every ratio.
# Detailed routes differ from global ones, and each net that then breaks the
# rule costs a full pin access and another pass of the router (see
# routed_antennas.tcl), so nets near the limit get their diode here.
repair_antennas -ratio_margin $::env(RX_DIGITAL_ANTENNA_MARGIN) -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
