# Magic extraction of one GDS cell into SPICE netlists for LVS and for parasitic simulation.
# Inputs from the environment: ORSUM_TCL_DIR, ORSUM_GDS, ORSUM_CELL, ORSUM_VIEWS (any of lvs c rc),
# ORSUM_OUT_LVS, ORSUM_OUT_C, ORSUM_OUT_RC (absolute output paths of the views asked for).
# Run with the run folder as working directory: Magic writes its .ext files there.
#
# lvs: hierarchical, `extract all; ext2spice lvs; ext2spice -o FILE` (tool facts, Extraction and LVS).
# c, rc: the cell is first flattened into a copy of the same name with only its own labels
#   (`flatten -dotoplabels`), because hierarchical parasitic netlists were seen to carry negative
#   corrective capacitances and, with `ext2spice hierarchy off`, to lose the .subckt wrapper.
#   c:  ext2spice lvs + cthresh 0 (every coupling and ground capacitance, no resistance).
#   rc: extract do resistance + extract all + extresist all, then ext2spice lvs + cthresh 0 +
#       extresist on. R extraction segfaults (exit 139) on a layout with shorted ports (tool facts):
#       the Python side treats any crash as a failure.

source [file join $::env(ORSUM_TCL_DIR) common.tcl]

proc orsum_written {path} {
    if {![file isfile $path]} {
        orsum_exit 7 "ext2spice did not write $path"
    }
    puts "ORSUM_WROTE $path"
}

if {[catch {
    set gds [orsum_env ORSUM_GDS]
    set cell [orsum_env ORSUM_CELL]
    set views [orsum_env ORSUM_VIEWS]

    orsum_load $gds $cell

    if {[lsearch -exact $views lvs] >= 0} {
        set out [orsum_env ORSUM_OUT_LVS]
        puts "ORSUM_STAGE lvs"
        extract all
        ext2spice lvs
        ext2spice -o $out
        orsum_written $out
    }

    set want_c [expr {[lsearch -exact $views c] >= 0}]
    set want_rc [expr {[lsearch -exact $views rc] >= 0}]
    if {$want_c || $want_rc} {
        puts "ORSUM_STAGE flatten"
        set hier "${cell}__orsum_hier"
        if {[cellname list exists $hier] != 0} {
            orsum_exit 9 "a cell named $hier already exists"
        }
        cellname rename $cell $hier
        flatten -dotoplabels $cell
        load $cell
        select top cell
    }
    if {$want_c} {
        set out [orsum_env ORSUM_OUT_C]
        puts "ORSUM_STAGE c"
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o $out
        orsum_written $out
    }
    if {$want_rc} {
        set out [orsum_env ORSUM_OUT_RC]
        puts "ORSUM_STAGE rc"
        extract do resistance
        extract all
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o $out
        orsum_written $out
    }
} err]} {
    orsum_exit 9 "tcl error: $err"
}
orsum_exit 0 "extracted $views"
