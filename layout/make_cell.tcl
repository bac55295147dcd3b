# ==============================================================================
# make_cell.tcl   batch driver that runs one layout script in Magic
# ==============================================================================

# Magic leaves with status 0 after a failed script, so the failure is turned
# into an exit status here for make.
if {![info exists env(CELL_SCRIPT)]} {
    puts stderr "make_cell: CELL_SCRIPT is not set"
    exit 2
}
if {[catch {source $env(CELL_SCRIPT)} message]} {
    puts stderr "make_cell: $env(CELL_SCRIPT) failed"
    puts stderr $::errorInfo
    exit 1
}
exit 0
