# ==============================================================================
# state.tcl   settled states of npath_bpf into benches/state/
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure state.tcl]

set state_corners {tt ss_hot ff_cold}
set state_fos     {300 400 500}

# ------------------------------------------------------------------------------
# States of the settle runs
# ------------------------------------------------------------------------------

# state.dict of the run of one corner and Fo under folder
proc state_found {folder corner fo_mhz} {
    # signoff names the folder by the value given to --at, as 500 or 500.0
    set path [file join $folder ${corner}_fo_mhz_$fo_mhz state.dict]
    if {![file isfile $path]} {
        set path [file join $folder ${corner}_fo_mhz_$fo_mhz.0 state.dict]
    }
    if {![file isfile $path]} {
        error "state: no state of the settle run at $corner and $fo_mhz MHz ($path)"
    }
    set channel [open $path]
    set found [read $channel]
    close $channel
    foreach key {netlist vctrl fo_mhz time nodes voltages} {
        if {![dict exists $found $key]} {
            error "state: no $key in the state at $corner and $fo_mhz MHz"
        }
    }
    return $found
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    set out [file join build char state]
    set command [list signoff sim signoff/npath_bpf.toml settle --schematic -j 9 --out $out \
        --corner [join $state_corners ,] --at fo_mhz=[join $state_fos ,]]
    # signoff sim exits non-zero where a row is missed, so the states
    # themselves show whether the runs finished.
    catch {exec {*}$command 2>@1} text

    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[exec git status --porcelain -- schematic benches measure] ne ""} {
        append commit " with uncommitted changes"
    }
    file mkdir [file join benches state]
    foreach corner $state_corners {
        foreach fo_mhz $state_fos {
            if {[catch {state_found [file join $out spec settle] $corner $fo_mhz} found]} {
                error "$found\n$text"
            }
            set figures [dict create vctrl [dict get $found vctrl] \
                fo_mhz [format %.3f [dict get $found fo_mhz]] time [dict get $found time]]
            set generator "tclsh char/state.tcl (make char) at commit $commit from\n*\
                bench settle on the schematic"
            set handle [open [file join benches state ${corner}_$fo_mhz.ic] w]
            puts -nonewline $handle [state::text $corner $fo_mhz $figures [dict get $found netlist] \
                [dict get $found voltages] [dict get $found nodes] $generator]
            close $handle
            puts "wrote benches/state/${corner}_$fo_mhz.ic"
        }
    }
}
