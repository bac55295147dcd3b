# ==============================================================================
# state.tcl   settled states of npath_bpf into benches/state/
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure state.tcl]

set state_corners {tt ss_hot ff_cold}
set state_fos     {300 400 500}

# Supply levels of the pushing bench, each settled at the control of the
# nominal state
set state_step      0.06
set state_level_fos {300 500}

# ------------------------------------------------------------------------------
# Settle runs
# ------------------------------------------------------------------------------

# State of one settle run folder, with the supply of its plan
proc state_found {folder} {
    foreach name {state.dict settle.plan} {
        if {![file isfile [file join $folder $name]]} {
            error "state: no $name in the settle run [file tail $folder]"
        }
    }
    set channel [open [file join $folder state.dict]]
    set found [read $channel]
    close $channel
    foreach key {netlist vctrl fo_mhz time nodes voltages} {
        if {![dict exists $found $key]} {
            error "state: no $key in the state of [file tail $folder]"
        }
    }
    set channel [open [file join $folder settle.plan]]
    set plan [read $channel]
    close $channel
    if {![regexp -line {^vdd (\S+)$} $plan - vdd] || ![string is double -strict $vdd]} {
        error "state: no supply in the plan of [file tail $folder]"
    }
    dict set found vdd $vdd
    return $found
}

# Run folder of one corner and Fo, named by signoff from the values given
proc state_folder {spec corner fo_mhz} {
    set folders [glob -nocomplain -type d [file join $spec ${corner}_*fo_mhz_$fo_mhz] \
        [file join $spec ${corner}_*fo_mhz_$fo_mhz.0]]
    if {[llength $folders] != 1} {
        error "state: [llength $folders] settle runs at $corner and $fo_mhz MHz under $spec"
    }
    return [lindex $folders 0]
}

proc state_write {name title found generator} {
    set figures [dict create vdd [dict get $found vdd] vctrl [dict get $found vctrl] \
        fo_mhz [format %.3f [dict get $found fo_mhz]] time [dict get $found time]]
    set handle [open [file join benches state $name.ic] w]
    puts -nonewline $handle [state::text $name $title $figures [dict get $found netlist] \
        [dict get $found voltages] [dict get $found nodes] $generator]
    close $handle
    puts "wrote benches/state/$name.ic"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root

    # --reuse takes the runs that an earlier call left under build/char
    set reuse [expr {"--reuse" in $argv}]
    set log {}

    # Nominal states, tuned from the table. signoff sim exits non-zero where
    # a row is missed, so the states themselves show whether the runs
    # finished.
    set out [file join build char state]
    if {!($reuse && [file isdirectory $out])} {
        catch {exec signoff sim signoff/npath_bpf.toml settle --schematic -j 9 --out $out \
            --corner [join $state_corners ,] --at fo_mhz=[join $state_fos ,] 2>@1} log
    }
    set nominal [dict create]
    foreach corner $state_corners {
        foreach fo_mhz $state_fos {
            if {[catch {state_found [state_folder [file join $out spec settle] $corner $fo_mhz]} found]} {
                error "$found\n$log"
            }
            dict set nominal $corner $fo_mhz $found
        }
    }

    # Supply levels, each from its own operating point at the nominal control
    set jobs {}
    foreach corner $state_corners {
        foreach fo_mhz $state_level_fos {
            set found [dict get $nominal $corner $fo_mhz]
            set vdd [dict get $found vdd]
            set levels [format %.3f,%.3f [expr {$vdd + $state_step}] [expr {$vdd - $state_step}]]
            set folder [file join build char state_levels ${corner}_$fo_mhz]
            if {$reuse && [file isdirectory $folder]} {
                continue
            }
            lappend jobs [open "|signoff sim signoff/npath_bpf.toml settle --schematic -j 2\
                --out $folder --corner $corner --at fo_mhz=$fo_mhz --at vdd=$levels\
                --at start_v=[dict get $found vctrl] 2>@1" r]
        }
    }
    foreach job $jobs {
        append log [read $job]
        catch {close $job}
    }

    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[exec git status --porcelain -- schematic benches/settle.sp benches/tune.ctl measure] ne ""} {
        append commit " with uncommitted changes"
    }
    set generator "tclsh char/state.tcl (make char) at commit $commit from\n*\
        bench settle on the schematic"
    file mkdir [file join benches state]
    foreach corner $state_corners {
        foreach fo_mhz $state_fos {
            state_write ${corner}_$fo_mhz "settled state of npath_bpf at $corner and $fo_mhz MHz" \
                [dict get $nominal $corner $fo_mhz] $generator
        }
        foreach fo_mhz $state_level_fos {
            set vdd [dict get $nominal $corner $fo_mhz vdd]
            set spec [file join build char state_levels ${corner}_$fo_mhz spec settle]
            foreach level {above below} sign {1 -1} {
                set folders {}
                foreach folder [glob -nocomplain -type d [file join $spec *]] {
                    if {![catch {state_found $folder} found]
                            && abs([dict get $found vdd] - $vdd - $sign * $state_step) < 1e-6} {
                        lappend folders $folder
                    }
                }
                if {[llength $folders] != 1} {
                    error "state: [llength $folders] settle runs $level the supply at $corner\
                        and $fo_mhz MHz\n$log"
                }
                state_write ${corner}_${fo_mhz}_$level \
                    "settled state of npath_bpf at $corner and $fo_mhz MHz, VDD 60 mV $level" \
                    [state_found [lindex $folders 0]] $generator
            }
        }
    }
}
