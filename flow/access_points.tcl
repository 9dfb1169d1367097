# Detailed routing reuses the access points of global routing (see config.mk)

proc missing_access_points {} {
    set missing 0
    foreach inst [[ord::get_db_block] getInsts] {
        foreach iterm [$inst getITerms] {
            if {[$iterm getNet] eq "NULL" || [[$iterm getMTerm] getSigType] in {POWER GROUND}} {
                continue
            }
            if {[llength [$iterm getPrefAccessPoints]] == 0} {
                incr missing
            }
        }
    }
    return $missing
}

# The router stops on an assertion when a pin has no access point, so any gap
# is filled by a full pin access first.
proc complete_access_points {} {
    set missing [missing_access_points]
    if {$missing > 0} {
        puts "access_points.tcl: $missing pins without an access point, running pin access"
        pin_access -verbose 1
    }
}

complete_access_points
