# ==============================================================================
# magic.test.tcl   layout scripts run in Magic by the batch driver
# ==============================================================================

proc magic_test_run {script folder} {
    global env root
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the PATH"
    }
    set rcfile [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file delete -force $folder
    file mkdir $folder
    set status [catch {
        exec -ignorestderr env CELL_SCRIPT=$script sh -c "cd '$folder' && exec magic -dnull -noconsole -rcfile '$rcfile' '[file join $root layout make_cell.tcl]' </dev/null 2>&1"
    } output]
    return [list $status $output]
}

set magic_test_dir [file join $root build tests]

# A rule error inside a layout script must stop make.
check  magic_bad_script {
    lassign [magic_test_run [file join $root tests cases bad_switch.tcl] [file join $magic_test_dir bad]] status output
    list $status [string match {*L of 0.125 um is under Gat.a*} $output]
} {1 1}

# The rppd unit comes out of Magic with its EXTBlock marker over the poly.
check  magic_rppd_marker {
    lassign [magic_test_run [file join $root layout rppd_unit.tcl] [file join $magic_test_dir rppd]] status output
    set marks [lmap box [gds_test_boundaries [file join $magic_test_dir rppd rppd_unit.gds]] {
        if {[lindex $box 0] != 111} continue
        set box
    }]
    list $status $marks
} {0 {{111 0 -610 -180 4210 4180}}}
