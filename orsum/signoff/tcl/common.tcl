# Shared by the Orsum sign-off scripts run in Magic batch mode.
#
# Magic exits 0 even when a script fails, so every outcome leaves through `orsum_exit` with a status of
# its own and an ORSUM_STATUS line that the Python wrapper reads:
#   0 done and clean, 1 done with violations (DRC), 2 no GDS file, 3 `gds read` raised an error,
#   4 cell not in the GDS, 5 cell has no paint and no instances, 6 DRC style not drc(full),
#   7 an expected output file was not written, 9 any other Tcl error.
# `gds read` of a missing file only prints a message and `load` then makes an empty cell that DRC
# reports clean (tool facts, Magic DRC): the file and the cell are checked before anything else.

proc orsum_exit {status msg} {
    puts "ORSUM_STATUS $status $msg"
    exit $status
}

proc orsum_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        orsum_exit 9 "environment variable $name not set"
    }
    return $::env($name)
}

# Read one cell from a GDS file and make it the edit cell; stop with a status if it is not there.
proc orsum_load {gds cell} {
    if {![file isfile $gds]} {
        orsum_exit 2 "no GDS file $gds"
    }
    if {[catch {gds read $gds} err]} {
        orsum_exit 3 "gds read failed: $err"
    }
    if {[cellname list exists $cell] == 0} {
        orsum_exit 4 "cell $cell not found in $gds"
    }
    load $cell
    select top cell
    # An empty cell still has a 1x1 box, so look for paint and instances instead of the box size.
    select clear
    select area
    set what [what -list]
    select clear
    set paint [lindex $what 0]
    set cells [lindex $what 2]
    if {[llength $paint] == 0 && [llength $cells] == 0} {
        orsum_exit 5 "cell $cell has no paint and no instances"
    }
    select top cell
    puts "ORSUM_LOADED $cell"
}
