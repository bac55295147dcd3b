# ==============================================================================
# clock_post.tcl   clock figures of one signoff run of npath_bpf
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] clock.tcl]

namespace eval clock_post {
    variable phase_names {v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
                          v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)}
    variable ring_names  {v(xdut.r0p) v(xdut.r0n)}

    # Periods of phase 0 at the end of each tuning step
    variable step_periods 5
}

proc clock_post::file_of {folder name} {
    file join $folder $name
}

proc clock_post::one {plan key} {
    set values [dict get $plan $key]
    if {[llength $values] != 1} {
        error "clock: $key has [llength $values] values, not 1"
    }
    return [lindex $values 0]
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

proc clock_post::phases {folder} {
    variable phase_names
    set plan [clock::read_plan [file_of $folder phases.plan] {fo_mhz vdd from to} {}]
    set wave [clock::read_wave [file_of $folder phases.dat]]
    set figures [clock::phases $wave $phase_names [one $plan vdd] [one $plan from] [one $plan to]]
    return [dict filter $figures key fo_mhz gap_ps gap_pair width_pct \
        width_spread_pct spread_phase edge_ps edge_mean_ps in_order]
}

proc clock_post::current {folder} {
    set plan [clock::read_plan [file_of $folder current.plan] {fo_mhz vdd from to} {}]
    set wave [clock::read_wave [file_of $folder current.dat]]
    set time  [clock::column $wave time]
    set phase [clock::column $wave v(xdut.g0)]
    set rises [clock::crossings $time $phase [expr {[one $plan vdd] / 2.0}] rise \
        [one $plan from] [one $plan to]]
    if {[llength $rises] < 2} {
        error "clock: [llength $rises] clock edges in the current window"
    }
    set supply [clock::column $wave i(Vdd)]
    set mean [clock::average $time $supply [lindex $rises 0] [lindex $rises end]]
    return [dict create idd_ma [expr {-1000 * $mean}] \
        current_periods [expr {[llength $rises] - 1}]]
}

proc clock_post::tuning {folder} {
    variable phase_names
    variable step_periods
    set plan [clock::read_plan [file_of $folder tuning.plan] {vdd vctrl ends} {}]
    set wave [clock::read_wave [file_of $folder tuning.dat]]
    set controls [dict get $plan vctrl]
    set ends     [dict get $plan ends]
    if {[llength $controls] != [llength $ends]} {
        error "clock: [llength $controls] controls against [llength $ends] step ends"
    }
    set vdd   [expr {double([one $plan vdd])}]
    set time  [clock::column $wave time]
    set phase [clock::column $wave [lindex $phase_names 0]]

    # Each step is timed over its last periods, found from the step's end
    # backwards so that a slow clock still gives whole periods.
    set steps {}
    set figures [dict create]
    set index 0
    foreach control $controls end $ends {
        incr index
        set rises [clock::crossings $time $phase [expr {$vdd / 2}] rise 0 $end]
        set fo 0
        set order 0
        if {[llength $rises] > $step_periods} {
            set from [lindex $rises end-$step_periods]
            set fo [expr {[clock::frequency $time $phase [expr {$vdd / 2}] \
                $from $end $step_periods] / 1e6}]
            set lists {}
            foreach name $phase_names {
                lappend lists [clock::crossings $time [clock::column $wave $name] \
                    [expr {$vdd / 2}] rise $from $end]
            }
            set order [clock::in_order $lists]
        }
        lappend steps [list $control $fo $order]
        dict set figures fo_step${index}_mhz $fo
        dict set figures order_step$index $order
    }
    return [dict merge [clock::tuning $steps] $figures]
}

proc clock_post::startup {folder} {
    variable ring_names
    variable phase_names
    set figures [dict create]
    set worst 0
    set all_ok 1
    foreach case {ramp_low ramp_high seeded} {
        set start [clock::start $folder $case $ring_names $phase_names]
        set ok [dict get $start over]

        # The deck stops early only on a start that is over.
        if {!$ok && [dict get $start stop_ns] < [dict get $start run_end_ns]} {
            error "clock: start $case stopped at [dict get $start stop_ns] ns, before the end\
                of its run at [dict get $start run_end_ns] ns, and is not over"
        }
        set t_ns [dict get $start t_ns]
        dict set figures t_${case}_ns $t_ns
        dict set figures ok_$case $ok
        dict set figures period_${case}_ps [dict get $start final_ps]
        dict set figures stop_${case}_ns [dict get $start stop_ns]
        set worst [expr {max($worst, $t_ns)}]
        set all_ok [expr {$all_ok && $ok}]
    }
    return [dict merge [dict create ok $all_ok t_ns $worst] $figures]
}

proc clock_post::pushing {folder} {
    set plan [clock::read_plan [file_of $folder pushing.plan] \
        {vdd nominal above back below} {}]
    set wave  [clock::read_wave [file_of $folder pushing.dat]]
    set time  [clock::column $wave time]
    set phase [clock::column $wave v(xdut.g0)]
    set level [expr {[one $plan vdd] / 2.0}]
    set figures [dict create]
    foreach key {nominal above back below} {
        set window [dict get $plan $key]
        if {[llength $window] != 2} {
            error "clock: window $key has [llength $window] values, not 2"
        }
        lassign $window from to
        dict set figures fo_${key}_mhz [expr {[clock::frequency $time $phase $level $from $to] / 1e6}]
    }
    dict set figures shift_pct [clock::shift_pct [dict get $figures fo_nominal_mhz] \
        [dict get $figures fo_above_mhz] [dict get $figures fo_below_mhz]]
    return $figures
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        if {$argc != 1 || [lindex $argv 0] ni {phases current tuning startup pushing}} {
            error "clock: usage: clock_post.tcl phases|current|tuning|startup|pushing"
        }
        if {![info exists env(SIGNOFF_DIR)]} {
            error "clock: SIGNOFF_DIR is not set"
        }
        set figures [clock_post::[lindex $argv 0] $env(SIGNOFF_DIR)]
    } on error message {
        puts stderr $message
        exit 1
    }

    # Printed only once every figure is measured
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
