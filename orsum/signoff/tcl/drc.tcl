# Magic sign-off DRC of one GDS cell: drc(full) style, full check, every box of `drc listall why`.
# Inputs from the environment: ORSUM_TCL_DIR, ORSUM_GDS, ORSUM_CELL, ORSUM_REPORT.
# Report (tab-separated lines): header, cell, style, unit_um, then per rule a `rule COUNT TEXT` line
# followed by its `box X1 Y1 X2 Y2` lines (Magic internal units; multiply by unit_um), `total N`, `end`.
# The default style is drc(fast); sign-off is drc(full) + drc check + drc catchup, and the count is the
# number of boxes, not `drc list count` (tool facts, Magic DRC).

source [file join $::env(ORSUM_TCL_DIR) common.tcl]

if {[catch {
    set gds [orsum_env ORSUM_GDS]
    set cell [orsum_env ORSUM_CELL]
    set report [orsum_env ORSUM_REPORT]

    orsum_load $gds $cell

    drc style drc(full)
    set style [drc list style]
    if {$style ne "drc(full)"} {
        orsum_exit 6 "DRC style is $style, not drc(full)"
    }
    select top cell
    drc check
    drc catchup
    set why [drc listall why]
    set unit [cif scale out]

    set fh [open $report.part w]
    puts $fh "orsum-magic-drc\t1"
    puts $fh "cell\t$cell"
    puts $fh "style\t$style"
    puts $fh "unit_um\t$unit"
    set total 0
    foreach {rule boxes} $why {
        set n [llength $boxes]
        puts $fh "rule\t$n\t$rule"
        foreach b $boxes {
            puts $fh "box\t[join $b \t]"
        }
        incr total $n
    }
    puts $fh "total\t$total"
    puts $fh "end"
    close $fh
    file rename -force $report.part $report
} err]} {
    orsum_exit 9 "tcl error: $err"
}

if {$total == 0} {
    orsum_exit 0 "clean"
}
orsum_exit 1 "$total DRC boxes"
