# Antenna repair after detailed routing, as the stock loop does it, except that
# the new diodes get access points before the router runs again
set rounds 0
while {[check_antennas] > 0 && $rounds < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
    repair_antennas
    complete_access_points
    detailed_route {*}$::all_args
    incr rounds
}
