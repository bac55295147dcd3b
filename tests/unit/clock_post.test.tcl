# ==============================================================================
# clock_post.test.tcl   clock figures of the post script on synthetic runs
# ==============================================================================

set post_dir    [file join $root build tests clock_post]
set post_cases  [file join $root tests cases clock_post]
set post_script [file join $root measure clock_post.tcl]
file delete -force $post_dir
file mkdir $post_dir

set post_vdd   1.2
set post_step  50e-12
set post_ramp  100e-12
set post_names [lmap phase {0 1 2 3 4 5 6 7} {format v(xdut.g%d) $phase}]

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

proc post_grid {stop} {
    global post_step
    set times {}
    for {set index 0} {$index <= round($stop / $post_step)} {incr index} {
        lappend times [expr {$index * $post_step}]
    }
    return $times
}

# Rises of phase 0 from first to stop as {rise period}, each period given by
# the command prefix period_of called with the time of its rise
proc post_rises {first stop period_of} {
    set rises {}
    for {set t $first} {$t < $stop} {set t [expr {$t + $period}]} {
        set period [{*}$period_of $t]
        lappend rises [list $t $period]
    }
    return $rises
}

proc post_constant {period t} {
    return $period
}

# Period of the step or window whose end is the first one past t
proc post_stepped {ends periods t} {
    foreach end $ends period $periods {
        if {$t < $end} {
            return $period
        }
    }
    return [lindex $periods end]
}

# Pulses of the eight phases after each rise of phase 0. Phase k starts its
# place in order eighths of a period after phase 0 and lasts its width in
# periods, one width for all phases or one for each.
proc post_trains {rises {widths 0.5} {order {0 1 2 3 4 5 6 7}}} {
    set trains {}
    foreach phase {0 1 2 3 4 5 6 7} {
        set place [lsearch $order $phase]
        set width [lindex $widths [expr {[llength $widths] == 1 ? 0 : $phase}]]
        set pulses {}
        foreach rise $rises {
            lassign $rise t period
            set start [expr {$t + $place * $period / 8.0}]
            lappend pulses [list $start [expr {$start + $width * $period}]]
        }
        lappend trains $pulses
    }
    return $trains
}

# Trapezoids from low to high with ramps of 100 ps centred on the rise and
# fall of each pulse. A ramp of two samples or more puts the crossing of the
# middle level on one ramp, where interpolation is exact.
proc post_levels {times pulses low high} {
    global post_ramp
    set half  [expr {$post_ramp / 2}]
    set swing [expr {$high - $low}]
    set count [llength $pulses]
    set index 0
    lassign [lindex $pulses 0] rise fall
    set levels {}
    foreach t $times {
        while {$index < $count && $t >= $fall + $half} {
            lassign [lindex $pulses [incr index]] rise fall
        }
        if {$index == $count || $t <= $rise - $half} {
            lappend levels $low
        } elseif {$t >= $rise + $half && $t <= $fall - $half} {
            lappend levels $high
        } else {
            lappend levels [expr {$low + $swing * min(($t - $rise) / $post_ramp + 0.5, \
                ($fall - $t) / $post_ramp + 0.5)}]
        }
    }
    return $levels
}

proc post_phase_columns {times trains} {
    global post_vdd
    lmap train $trains {post_levels $times $train 0.0 $post_vdd}
}

# Wave text as ngspice writes it with wr_vecnames and wr_singlescale
proc post_wave_text {names columns} {
    set text ""
    foreach name $names {
        append text [format " %-19s" $name]
    }
    append text \n
    set row_format "[string repeat {% .12e } [llength $columns]]\n"
    set length [llength [lindex $columns 0]]
    for {set index 0} {$index < $length} {incr index} {
        append text [format $row_format {*}[lmap column $columns {lindex $column $index}]]
    }
    return $text
}

proc post_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc post_wave {folder name names columns} {
    post_write [file join $folder $name.dat] [post_wave_text [concat time $names] $columns]
}

proc post_plan {folder name lines} {
    post_write [file join $folder $name.plan] "[join $lines \n]\n"
}

proc post_folder {name} {
    global post_dir
    set folder [file join $post_dir $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc post_copy {from to names} {
    set folder [post_folder $to]
    foreach name $names {
        file copy [file join $from $name] $folder
    }
    return $folder
}

# ------------------------------------------------------------------------------
# Running the script
# ------------------------------------------------------------------------------

# Exit status and output of the script. An empty folder runs it without
# SIGNOFF_DIR.
proc post_run {folder arguments} {
    global post_script
    if {$folder eq {}} {
        set command [list env -u SIGNOFF_DIR tclsh $post_script {*}$arguments]
    } else {
        set command [list env SIGNOFF_DIR=$folder tclsh $post_script {*}$arguments]
    }
    if {[catch {exec {*}$command 2>@1} text options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "clock_post.tcl did not run: $text"
        }
        return [list [lindex $code 2] [regsub {\n?child process exited abnormally$} $text {}]]
    }
    return [list 0 $text]
}

# Figures of a run that must pass, each line read as name = value
proc post_figures {folder kind} {
    lassign [post_run $folder $kind] status text
    if {$status != 0} {
        error "clock_post.tcl $kind exited with $status: $text"
    }
    set figures [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line - name value] || ![string is double -strict $value]} {
            error "clock_post.tcl $kind printed '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Status, whether the message matches and whether any figure was printed
proc post_failure {folder arguments pattern} {
    lassign [post_run $folder $arguments] status text
    list $status [string match $pattern $text] [regexp -line {^\w+ = } $text]
}

proc post_near {figures name value} {
    close_to [dict get $figures $name] $value 1e-6
}

# ------------------------------------------------------------------------------
# Command phases
# ------------------------------------------------------------------------------

# Eight phases at 400 MHz from 1 ns, 24 periods inside a window that opens
# in the gap before phase 0, so that every phase has 24 whole pulses. Gap k
# in ps runs from the fall of phase k to the rise of phase k + 1.
set post_period 2.5e-9
set post_gaps   {40 35 30 45 50 38 42 36}
set post_from   [expr {1e-9 - 18e-12}]
set post_to     [expr {$post_from + 24 * $post_period}]
set post_times  [post_grid 62e-9]
set post_fixed  [post_rises 1e-9 61e-9 [list post_constant $post_period]]

proc post_phases_case {name gaps {order {0 1 2 3 4 5 6 7}}} {
    global post_times post_fixed post_from post_to post_names post_period
    set widths [lmap gap $gaps {expr {($post_period / 8 - $gap * 1e-12) / $post_period}}]
    set folder [post_folder $name]
    post_plan $folder phases [list "fo_mhz 400" "vdd 1.2" "from $post_from" "to $post_to"]
    post_wave $folder phases $post_names \
        [concat [list $post_times] [post_phase_columns $post_times [post_trains $post_fixed $widths $order]]]
    return $folder
}

set post_phases [post_phases_case phases $post_gaps]

# Mean width of 312.5 ps less a mean gap of 39.5 ps over 2500 ps
check  post_phases_figures {
    set figures [post_figures $post_phases phases]
    list [dict keys $figures] [post_near $figures fo_mhz 400] [post_near $figures gap_ps 30] \
        [dict get $figures gap_pair] [post_near $figures width_pct 10.92] [dict get $figures in_order]
} {{fo_mhz gap_ps gap_pair width_pct width_spread_pct spread_phase edge_ps edge_mean_ps in_order} 1 1 2 1 1}
check  post_phases_overlap {
    set figures [post_figures [post_phases_case overlap [lreplace $post_gaps 4 4 -20]] phases]
    list [post_near $figures gap_ps -20] [dict get $figures gap_pair] [dict get $figures in_order]
} {1 4 1}

# Phase 2 rises before phase 1
check  post_phases_order {
    set figures [post_figures [post_phases_case order $post_gaps {0 2 1 3 4 5 6 7}] phases]
    dict get $figures in_order
} 0

# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

# Phase 0 rises at 1 ns and every 2.5 ns after, 24 times inside the window,
# so that the current is averaged over 23 whole periods
proc post_current_case {name supply} {
    global post_times post_fixed post_names
    set folder [post_folder $name]
    post_plan $folder current {"fo_mhz 400" "vdd 1.2" "from 5e-10" "to 6.05e-08"}
    set phase [lindex [post_phase_columns $post_times [post_trains $post_fixed]] 0]
    set current [lmap t $post_times [list expr $supply]]
    post_wave $folder current [list [lindex $post_names 0] i(Vdd)] [list $post_times $phase $current]
    return $folder
}

check  post_current_steady {
    set figures [post_figures [post_current_case steady {-2.5e-3}] current]
    list [post_near $figures idd_ma 2.5] [dict get $figures current_periods]
} {1 23}

# A ripple of 1 mA at the clock averages out over whole periods
check  post_current_ripple {
    set ripple {-3e-3 + 1e-3 * sin(2 * acos(-1) * 400e6 * $t + 0.7)}
    set figures [post_figures [post_current_case ripple $ripple] current]
    list [post_near $figures idd_ma 3] [dict get $figures current_periods]
} {1 23}

# The same 3 mA run in ngspice, written as benches/current.sp writes it
check  post_current_ngspice {
    set folder [post_copy $post_cases ngspice current.sp]
    exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b current.sp >run.log 2>&1"
    set figures [post_figures $folder current]
    list [post_near $figures idd_ma 3] [dict get $figures current_periods]
} {1 23}

# ------------------------------------------------------------------------------
# Tuning sweep
# ------------------------------------------------------------------------------

# Ten steps of 30 ns, each long enough for six rises at its own frequency
set post_controls {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
set post_steps    {220 255 292 331 370 410 449 490 531 580}
set post_ends     [lmap index {1 2 3 4 5 6 7 8 9 10} {expr {$index * 30e-9}}]
set post_sweep    [post_grid 300e-9]

proc post_tuning_case {name first} {
    global post_sweep post_steps post_ends post_controls post_names
    set periods [lmap mhz $post_steps {expr {1e-6 / $mhz}}]
    set rises [post_rises $first 300e-9 [list post_stepped $post_ends $periods]]
    set folder [post_folder $name]
    post_plan $folder tuning [list "vdd 1.2" "vctrl $post_controls" "ends $post_ends"]
    post_wave $folder tuning $post_names \
        [concat [list $post_sweep] [post_phase_columns $post_sweep [post_trains $rises]]]
    return $folder
}

set post_tuning [post_tuning_case tuning 1e-9]

# (580 - 220) MHz over 0.9 V
check  post_tuning_sweep {
    set figures [post_figures $post_tuning tuning]
    list [post_near $figures fo_low_mhz 220] [post_near $figures fo_high_mhz 580] \
        [dict get $figures monotonic] [post_near $figures kvco_mhz_per_v 400] \
        [post_near $figures fo_step5_mhz 370]
} {1 1 1 1 1}

# The ring starts 1 ns after the first step ends
check  post_tuning_stopped {
    set figures [post_figures [post_tuning_case stopped 31e-9] tuning]
    list [dict get $figures fo_step1_mhz] [dict get $figures fo_low_mhz] [dict get $figures monotonic] \
        [post_near $figures fo_step2_mhz 255] [post_near $figures kvco_mhz_per_v [expr {580 / 0.9}]]
} {0 0 0 1 1}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# Ring r0p - r0n swinging 0.5 V about zero, its period given by the command
# prefix period_of called with the time since the ramp, and the phases
# following it in the given order
proc post_startup_case {folder case ramp_end stop period_of {order {0 1 2 3 4 5 6 7}}} {
    global post_names
    set rises {}
    foreach rise [post_rises 0.5e-9 [expr {$stop - $ramp_end}] $period_of] {
        lassign $rise t period
        lappend rises [list [expr {$ramp_end + $t}] $period]
    }
    set times [post_grid $stop]
    set ring [lindex [post_trains $rises] 0]
    set positive [post_levels $times $ring 0.35 0.85]
    set negative [post_levels $times $ring 0.85 0.35]
    post_plan $folder startup_$case [list "vdd 1.2" "ramp_end $ramp_end" "stop $stop" "run_end $stop"]
    post_wave $folder startup_$case [concat v(xdut.r0p) v(xdut.r0n) $post_names] \
        [concat [list $times $positive $negative] [post_phase_columns $times [post_trains $rises 0.5 $order]]]
}

# Periods of 3 ns up to the one from 507.5 ns to 510.5 ns after the ramp,
# and of 2.5 ns from then on
proc post_late {t} {
    expr {$t < 510e-9 ? 3e-9 : 2.5e-9}
}

set post_clean [post_folder startup_clean]
post_startup_case $post_clean ramp_low  20e-9 540e-9 [list post_constant $post_period]
post_startup_case $post_clean ramp_high 20e-9 540e-9 [list post_constant $post_period]
post_startup_case $post_clean seeded    0     520e-9 [list post_constant $post_period]

check  post_startup_clean {
    set figures [post_figures $post_clean startup]
    list [dict get $figures ok] [dict get $figures t_ns] [dict get $figures ok_seeded] \
        [post_near $figures period_ramp_low_ps 2500] [post_near $figures period_seeded_ps 2500]
} {1 0 1 1 1}
check  post_startup_late {
    set folder [post_copy $post_clean startup_late \
        {startup_ramp_low.plan startup_ramp_low.dat startup_seeded.plan startup_seeded.dat}]
    post_startup_case $folder ramp_high 20e-9 1040e-9 post_late
    set figures [post_figures $folder startup]
    list [post_near $figures t_ns 510.5] [post_near $figures t_ramp_high_ns 510.5] \
        [dict get $figures t_ramp_low_ns] [dict get $figures ok] [post_near $figures period_ramp_high_ps 2500]
} {1 1 0 1 1}

# Phases in the order of the third ring mode after the seeded start
check  post_startup_mode {
    set folder [post_copy $post_clean startup_mode \
        {startup_ramp_low.plan startup_ramp_low.dat startup_ramp_high.plan startup_ramp_high.dat}]
    post_startup_case $folder seeded 0 520e-9 [list post_constant $post_period] {0 3 6 1 4 7 2 5}
    set figures [post_figures $folder startup]
    list [dict get $figures ok_seeded] [dict get $figures ok_ramp_low] [dict get $figures ok]
} {0 1 0}

# ------------------------------------------------------------------------------
# Supply pushing
# ------------------------------------------------------------------------------

# Four levels of 60 ns, each timed over 50 ns after 5 ns of settling
proc post_pushing_case {name mhz} {
    set periods [lmap value $mhz {expr {1e-6 / $value}}]
    set rises [post_rises 1e-9 240e-9 [list post_stepped {60e-9 120e-9 180e-9 240e-9} $periods]]
    set times [post_grid 240e-9]
    set folder [post_folder $name]
    post_plan $folder pushing {"vdd 1.2" "nominal 5e-09 5.5e-08" "above 6.5e-08 1.15e-07"
        "back 1.25e-07 1.75e-07" "below 1.85e-07 2.35e-07"}
    post_wave $folder pushing v(xdut.g0) \
        [list $times [lindex [post_phase_columns $times [post_trains $rises]] 0]]
    return $folder
}

set post_pushing [post_pushing_case pushing_minus {500 502 500 496}]

check  post_pushing_minus {
    set figures [post_figures $post_pushing pushing]
    list [post_near $figures fo_nominal_mhz 500] [post_near $figures fo_above_mhz 502] \
        [post_near $figures fo_back_mhz 500] [post_near $figures fo_below_mhz 496] \
        [post_near $figures shift_pct 0.8]
} {1 1 1 1 1}
check  post_pushing_plus {
    set figures [post_figures [post_pushing_case pushing_plus {500 505 500 498}] pushing]
    list [post_near $figures fo_above_mhz 505] [post_near $figures shift_pct 1.0]
} {1 1}

# ------------------------------------------------------------------------------
# Phases short of the rails, whole periods and the pushing reference
# ------------------------------------------------------------------------------

# Phase 4 tops out at 0.9 V, under 80 % of the supply. Its half-supply
# crossings move 16.7 ps into the pulse, so that gap 2 stays the least.
check  post_phases_short {
    set folder  [post_folder phases_short]
    set widths  [lmap gap $post_gaps {expr {($post_period / 8 - $gap * 1e-12) / $post_period}}]
    set trains  [post_trains $post_fixed $widths]
    set columns [post_phase_columns $post_times $trains]
    lset columns 4 [post_levels $post_times [lindex $trains 4] 0.0 0.9]
    post_plan $folder phases [list "fo_mhz 400" "vdd 1.2" "from $post_from" "to $post_to"]
    post_wave $folder phases $post_names [concat [list $post_times] $columns]
    set figures [post_figures $folder phases]
    list [llength [dict keys $figures]] [post_near $figures edge_ps 2500] [post_near $figures gap_ps 30] \
        [dict get $figures gap_pair] [post_near $figures fo_mhz 400] [dict get $figures in_order]
} {9 1 1 2 1 1}
check  post_phases_supply {
    set folder [post_copy $post_phases phases_supply phases.dat]
    post_plan $folder phases [list "fo_mhz 400" "vdd 0" "from $post_from" "to $post_to"]
    post_failure $folder phases {clock: supply of 0 V}
} {1 1 0}
check  post_phases_twice {
    set folder [post_copy $post_phases phases_twice phases.dat]
    post_plan $folder phases [list "fo_mhz 400" "vdd 1.2" "vdd 1.2" "from $post_from" "to $post_to"]
    post_failure $folder phases {clock: repeated vdd at phases.plan:3}
} {1 1 0}

# Supply current with a ripple at the clock and a drift of 10 uA/ns, over a
# window from 0.5 ns to 'to'
proc post_current_window {name to} {
    global post_times post_fixed post_names
    set folder [post_folder $name]
    post_plan $folder current [list "fo_mhz 400" "vdd 1.2" "from 5e-10" "to $to"]
    set phase [lindex [post_phase_columns $post_times [post_trains $post_fixed]] 0]
    set current [lmap t $post_times {expr {-3e-3 - 1e-3 * sin(2 * acos(-1) * 400e6 * $t + 0.7) - 1e4 * $t}}]
    post_wave $folder current [list [lindex $post_names 0] i(Vdd)] [list $post_times $phase $current]
    return $folder
}

# The window closes at 59.7 ns, 1.2 ns past the 24th rise, and the current
# is taken from the first rise at 1 ns to the 24th at 58.5 ns, where the
# drift adds 0.2975 mA
check  post_current_partial {
    set figures [post_figures [post_current_window current_partial 5.97e-08] current]
    list [post_near $figures idd_ma 3.2975] [dict get $figures current_periods]
} {1 23}

# Two rises at 1 ns and 3.5 ns are one period, and one rise is none
check  post_current_one_period {
    set figures [post_figures [post_current_window current_one_period 3.6e-09] current]
    list [post_near $figures idd_ma 3.0225] [dict get $figures current_periods]
} {1 1}
check  post_current_no_period {
    post_failure [post_current_window current_no_period 3.4e-09] current {clock: 1 clock edges in the current window}
} {1 1 0}

# The supply comes back to a different frequency, above or below the
# nominal one, and the shift is still taken against the nominal window
foreach {name mhz shift} {back_high {500 502 510 496} 0.8 back_low {500 497 490 501} 0.6} {
    check post_pushing_$name {
        set figures [post_figures [post_pushing_case pushing_$name $mhz] pushing]
        list [post_near $figures fo_back_mhz [lindex $mhz 2]] [post_near $figures shift_pct $shift]
    } {1 1}
}

# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

check  post_no_folder {
    post_failure {} phases {clock: SIGNOFF_DIR is not set}
} {1 1 0}
check  post_unknown_kind {
    post_failure $post_phases ripple {clock: usage: clock_post.tcl phases|current|tuning|startup|pushing}
} {1 1 0}
check  post_no_kind {
    post_failure $post_phases {} {clock: usage: *}
} {1 1 0}
check  post_two_kinds {
    post_failure $post_phases {phases current} {clock: usage: *}
} {1 1 0}
check  post_missing_plan {
    post_failure [post_copy $post_phases missing_plan phases.dat] phases {clock: no plan file *phases.plan}
} {1 1 0}
check  post_missing_wave {
    post_failure [post_copy $post_phases missing_wave phases.plan] phases {clock: no wave file *phases.dat}
} {1 1 0}
check  post_garbled_wave {
    set folder [post_copy $post_phases garbled_wave phases.plan]
    set channel [open [file join $post_phases phases.dat]]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 40 [string map {e-09 e-O9} [lindex $lines 40]]
    post_write [file join $folder phases.dat] [join $lines \n]
    post_failure $folder phases {clock: '*e-O9' at phases.dat:41 is not a number}
} {1 1 0}
check  post_plan_key {
    set folder [post_copy $post_phases plan_key phases.dat]
    post_plan $folder phases [list "fo_mhz 400" "vdd 1.2" "from $post_from"]
    post_failure $folder phases {clock: no to in phases.plan}
} {1 1 0}
check  post_pushing_window {
    set folder [post_copy $post_pushing pushing_window pushing.dat]
    post_plan $folder pushing {"vdd 1.2" "nominal 5e-09 5.5e-08" "above 6.5e-08 1.15e-07"
        "back 1.25e-07 1.75e-07" "below 1.85e-07"}
    post_failure $folder pushing {clock: window below has 1 values, not 2}
} {1 1 0}
check  post_tuning_ends {
    set folder [post_copy $post_tuning tuning_ends tuning.dat]
    post_plan $folder tuning [list "vdd 1.2" "vctrl $post_controls" "ends [lrange $post_ends 0 end-1]"]
    post_failure $folder tuning {clock: 10 controls against 9 step ends}
} {1 1 0}

file delete -force $post_dir

# ==============================================================================
# Early stop of the start-up runs
# ==============================================================================

source [file join $root measure clock.tcl]

set start_dir   [file join $root build tests startup]
set start_cases [file join $root tests cases startup]
set start_stop  [file join $root measure startup_stop.tcl]
set start_names [list v(xdut.r0p) v(xdut.r0n)]
set start_third {0 3 6 1 4 7 2 5}
file delete -force $start_dir
file mkdir $start_dir

# ------------------------------------------------------------------------------
# Synthetic starts
# ------------------------------------------------------------------------------

proc start_folder {name} {
    global start_dir
    set folder [file join $start_dir $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# One start up to stop, its ring period and its order of the phases given
# by the command prefixes period_of and order_of, both called with the time
# since the ramp. Pulses are a tenth of a period wide, so that a change of
# order never makes two pulses of one phase overlap.
proc start_case {folder case ramp_end stop run_end period_of {order_of start_fundamental}} {
    global post_names
    set rises {}
    foreach rise [post_rises 0.5e-9 [expr {$stop - $ramp_end}] $period_of] {
        lassign $rise t period
        lappend rises [list [expr {$ramp_end + $t}] $period [{*}$order_of $t]]
    }
    set times [post_grid $stop]
    set ring [lmap rise $rises {lassign $rise t period; list $t [expr {$t + $period / 2}]}]
    set columns [list $times [post_levels $times $ring 0.35 0.85] [post_levels $times $ring 0.85 0.35]]
    foreach phase {0 1 2 3 4 5 6 7} {
        set pulses {}
        foreach rise $rises {
            lassign $rise t period order
            set start [expr {$t + [lsearch $order $phase] * $period / 8.0}]
            lappend pulses [list $start [expr {$start + $period / 10.0}]]
        }
        lappend columns [post_levels $times $pulses 0.0 1.2]
    }
    post_plan $folder startup_$case [list "vdd 1.2" "ramp_end $ramp_end" "stop $stop" "run_end $run_end"]
    post_wave $folder startup_$case [concat v(xdut.r0p) v(xdut.r0n) $post_names] $columns
}

proc start_fundamental {t} {
    return {0 1 2 3 4 5 6 7}
}

# Third-mode order before or after a change at time change since the ramp
proc start_third_until {change t} {
    global start_third
    expr {$t < $change ? $start_third : [start_fundamental $t]}
}
proc start_third_from {change t} {
    global start_third
    expr {$t < $change ? [start_fundamental $t] : $start_third}
}

# Period early before the change and late from it
proc start_step {early late change t} {
    expr {$t < $change ? $early : $late}
}

proc start_read {folder case} {
    global start_names post_names
    clock::start $folder $case $start_names $post_names
}

proc start_keys {start keys} {
    lmap key $keys {dict get $start $key}
}

# The ramp ends at 20 ns, and the first check of the deck at 520 ns, when
# the early window runs from 20 ns to 120 ns and the late one from 420 ns.
set start_steady [list post_constant 2.5e-9]
set start_early  [start_folder early]
foreach case {ramp_low ramp_high seeded} {
    start_case $start_early $case 20e-9 520e-9 1020e-9 $start_steady
}

# ------------------------------------------------------------------------------
# Rule of one start
# ------------------------------------------------------------------------------

check  start_over {
    start_keys [start_read $start_early ramp_low] {over settled order_early order_late t_ns}
} {1 1 1 1 0.0}
check  start_over_stop {
    set start [start_read $start_early ramp_low]
    list [close_to [dict get $start stop_ns] 520] [close_to [dict get $start run_end_ns] 1020]
} {1 1}

# Windows apart by 0.099 % and 0.101 % of the late period, the early one
# longer or shorter, with the step 250 ns after the ramp
foreach {name ratio over} {
    long_inside  1.00099 1
    long_past    1.00101 0
    short_inside 0.99901 1
    short_past   0.99899 0
} {
    check start_match_$name {
        set folder [start_folder match_$name]
        start_case $folder ramp_low 20e-9 520e-9 520e-9 [list start_step [expr {2.5e-9 * $ratio}] 2.5e-9 250e-9]
        start_keys [start_read $folder ramp_low] {over settled}
    } [list $over $over]
}

# The third mode holds a steady period through both windows and gives way
# to the fundamental only between them, the case of review U4.
check  start_third_steady {
    set folder [start_folder third_steady]
    start_case $folder seeded 0 500e-9 500e-9 $start_steady [list start_third_until 1e-6]
    start_keys [start_read $folder seeded] {over settled order_early order_late}
} {0 1 0 0}
check  start_third_early {
    set folder [start_folder third_early]
    start_case $folder seeded 0 500e-9 500e-9 $start_steady [list start_third_until 250e-9]
    start_keys [start_read $folder seeded] {over settled order_early order_late}
} {0 1 0 1}
check  start_order_only_early {
    set folder [start_folder order_only_early]
    start_case $folder ramp_low 20e-9 520e-9 520e-9 $start_steady [list start_third_from 250e-9]
    start_keys [start_read $folder ramp_low] {over settled order_early order_late}
} {0 1 1 0}

# In order from the start, its period 20 % long and decaying with 300 ns.
# A start that has not settled reads the whole planned run even where it
# was read at an earlier check.
set start_drift [list apply {t {expr {2.5e-9 * (1 + 0.2 * exp(-$t / 300e-9))}}}]
check  start_in_order_not_settled {
    set folder [start_folder not_settled]
    start_case $folder ramp_low 20e-9 1020e-9 1020e-9 $start_drift
    start_keys [start_read $folder ramp_low] {over settled order_early order_late t_ns final_ps}
} {0 0 1 1 1000.0 0}
check  start_not_settled_at_check {
    set folder [start_folder not_settled_check]
    start_case $folder ramp_low 20e-9 520e-9 1020e-9 $start_drift
    start_keys [start_read $folder ramp_low] {over settled t_ns}
} {0 0 1000.0}

# ------------------------------------------------------------------------------
# Stops and plans that cannot be read
# ------------------------------------------------------------------------------

# The first check lies 500 ns after the ramp, where both windows begin.
check  start_stop_first {
    set folder [start_folder stop_first]
    start_case $folder ramp_low 20e-9 520e-9 1020e-9 $start_steady
    dict get [start_read $folder ramp_low] over
} 1
foreach {name ramp_end stop} {
    before_ramp   20e-9  15e-9
    at_ramp       20e-9  20e-9
    window_before 20e-9  519e-9
} {
    fails start_stop_$name {
        set folder [start_folder stop_$name]
        start_case $folder ramp_low 0 520e-9 1020e-9 $start_steady
        post_plan $folder startup_ramp_low [list "vdd 1.2" "ramp_end $ramp_end" "stop $stop" "run_end 1020e-9"]
        start_read $folder ramp_low
    } {NONE} {clock: start ramp_low stops at *, too soon after the ramp ends at * for both windows}
}

set start_plan [list "vdd 1.2" "ramp_end 20e-9" "stop 520e-9" "run_end 1020e-9"]
foreach {name index line pattern} {
    no_run_end  3 {}                  {clock: no run_end in startup_ramp_low.plan}
    two_stops   2 {stop 520e-9 1e-6}  {clock: stop of startup_ramp_low.plan has 2 values, not 1}
    supply      0 {vdd 0}             {clock: supply of 0 V in startup_ramp_low.plan}
    after_end   3 {run_end 510e-9}    {clock: start ramp_low stops at 520e-9 s, after the end of its run at 510e-9 s}
    garbled     2 {stop 52O-9}        {clock: stop at startup_ramp_low.plan:3 '52O-9' is not a number}
} {
    fails start_plan_$name {
        set folder [post_copy $start_early plan_$name startup_ramp_low.dat]
        if {$line eq {}} {
            set plan [lreplace $start_plan $index $index]
        } else {
            set plan [lreplace $start_plan $index $index $line]
        }
        post_plan $folder startup_ramp_low $plan
        start_read $folder ramp_low
    } {NONE} $pattern
}
fails  start_wave_short {
    set folder [start_folder wave_short]
    start_case $folder ramp_low 20e-9 570e-9 1020e-9 $start_steady
    post_plan $folder startup_ramp_low [list "vdd 1.2" "ramp_end 20e-9" "stop 600e-9" "run_end 1020e-9"]
    start_read $folder ramp_low
} {NONE} {clock: startup_ramp_low.dat ends at 5.7*e-07 s, before the stop at 600e-9 s}
fails  start_wave_missing {
    start_read [post_copy $start_early wave_missing startup_ramp_low.plan] ramp_low
} {NONE} {clock: no wave file *startup_ramp_low.dat}

# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

check  start_post_early {
    set figures [post_figures $start_early startup]
    list [dict keys $figures] [dict get $figures ok] [dict get $figures t_ns] \
        [post_near $figures stop_ramp_low_ns 520] [post_near $figures stop_seeded_ns 520]
} {{ok t_ns t_ramp_low_ns ok_ramp_low period_ramp_low_ps stop_ramp_low_ns t_ramp_high_ns ok_ramp_high period_ramp_high_ps stop_ramp_high_ns t_seeded_ns ok_seeded period_seeded_ps stop_seeded_ns} 1 0 1 1}

# A start read at its end that has not settled prints the whole run.
check  start_post_not_settled {
    set folder [post_copy $start_early post_not_settled \
        {startup_ramp_low.plan startup_ramp_low.dat startup_seeded.plan startup_seeded.dat}]
    start_case $folder ramp_high 20e-9 1020e-9 1020e-9 $start_drift
    set figures [post_figures $folder startup]
    list [dict get $figures ok] [dict get $figures ok_ramp_high] [post_near $figures t_ns 1000] \
        [post_near $figures t_ramp_high_ns 1000] [dict get $figures period_ramp_high_ps] \
        [post_near $figures stop_ramp_high_ns 1020] [dict get $figures ok_ramp_low]
} {0 0 1 1 0 1 1}

check  start_post_order_only_early {
    set folder [post_copy $start_early post_order_only_early \
        {startup_ramp_low.plan startup_ramp_low.dat startup_ramp_high.plan startup_ramp_high.dat}]
    start_case $folder seeded 0 500e-9 500e-9 $start_steady [list start_third_from 250e-9]
    set figures [post_figures $folder startup]
    list [dict get $figures ok] [dict get $figures ok_seeded] [dict get $figures t_seeded_ns]
} {0 0 0}

# A start stopped at a check without being over is a deck that broke its
# own rule, so no figure is printed.
check  start_post_stopped_early {
    set folder [post_copy $start_early post_stopped_early \
        {startup_ramp_low.plan startup_ramp_low.dat startup_ramp_high.plan startup_ramp_high.dat}]
    start_case $folder seeded 0 500e-9 1000e-9 $start_steady [list start_third_until 1e-6]
    post_failure $folder startup {clock: start seeded stopped at 500* ns, before the end of its run at 1000* ns, and is not over}
} {1 1 0}
check  start_post_before_ramp {
    set folder [post_copy $start_early post_before_ramp \
        {startup_ramp_low.dat startup_ramp_high.plan startup_ramp_high.dat startup_seeded.plan startup_seeded.dat}]
    post_plan $folder startup_ramp_low [list "vdd 1.2" "ramp_end 600e-9" "stop 520e-9" "run_end 1020e-9"]
    post_failure $folder startup {clock: start ramp_low stops at 520e-9 s, too soon after the ramp*}
} {1 1 0}

# ------------------------------------------------------------------------------
# Answer to the deck
# ------------------------------------------------------------------------------

# Exit status, output, and the value in the answer file or {} without one
proc start_answer {folder arguments} {
    global start_stop
    set status 0
    if {[catch {exec sh -c "cd '$folder' && tclsh '$start_stop' $arguments" 2>@1} text options]} {
        set status [lindex [dict get $options -errorcode] 2]
        set text [regsub {\n?child process exited abnormally$} $text {}]
    }
    set value {}
    set path [file join $folder startup_[lindex $arguments 0].raw]
    if {[file exists $path]} {
        set channel [open $path]
        regexp {Values:\s+0\s+(\S+)} [read $channel] - value
        close $channel
    }
    list $status $value $text
}

check  start_answer_over {
    start_answer $start_early ramp_low
} {0 1 {startup_stop: ramp_low at 520.0 ns, settled 1, order 1 1, over 1}}
check  start_answer_not_over {
    set folder [start_folder answer_not_over]
    start_case $folder seeded 0 500e-9 1000e-9 $start_steady [list start_third_until 1e-6]
    lrange [start_answer $folder seeded] 0 1
} {0 0}

# A wave that cannot be read leaves no answer, not even the last one.
check  start_answer_garbled {
    set folder [post_copy $start_early answer_garbled {startup_ramp_low.plan startup_ramp_low.raw}]
    post_write [file join $folder startup_ramp_low.dat] "time v(xdut.r0p)\n0 0.6\n1e-9 O.6\n"
    start_answer $folder ramp_low
} {1 {} {clock: 'O.6' at startup_ramp_low.dat:3 is not a number}}
check  start_answer_usage {
    lindex [start_answer $start_early {}] 0
} 1

# ------------------------------------------------------------------------------
# Deck on a behavioural ring
# ------------------------------------------------------------------------------

# Runs benches/startup.ctl on tests/cases/startup/ring.sp with the frequency
# law in MHz of each start and the end of the seeded third mode, and returns
# the run's folder
proc start_deck {name low high seeded third {script_root {}}} {
    global root start_cases
    if {$script_root eq {}} {
        set script_root $root
    }
    set folder [start_folder deck_$name]
    set channel [open [file join $root benches startup.ctl]]
    set control [read $channel]
    close $channel
    post_write [file join $folder startup.ctl] [string map [list {$ROOT} $script_root] $control]
    set channel [open [file join $start_cases ring.sp]]
    set deck [read $channel]
    close $channel
    post_write [file join $folder ring.sp] \
        [string map [list @LOW@ $low @HIGH@ $high @SEEDED@ $seeded @THIRD@ $third] $deck]
    catch {exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ring.sp >run.log 2>&1"}
    return $folder
}

proc start_log {folder} {
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    return $log
}

# The ramps end at 100 ns and the ring steps at 420 ns, between the windows
# of the first check at 600 ns, to the late period: 0.099 % shorter after
# the low ramp and 0.099 % longer after the high one. The seeded start keeps
# a steady third mode to 700 ns, past two agreeing windows, and so runs to
# its end at 1000 ns.
set start_inside [start_deck inside {time < 420n ? 400 / 1.00099 : 400} \
    {time < 420n ? 600 * 1.00099 : 600} 1200 700n]
check  start_deck_inside {
    set figures [post_figures $start_inside startup]
    list [post_near $figures stop_ramp_low_ns 600] [post_near $figures stop_ramp_high_ns 600] \
        [post_near $figures stop_seeded_ns 1000] [dict get $figures ok_ramp_low] \
        [dict get $figures ok_ramp_high] [dict get $figures ok_seeded] [dict get $figures ok]
} {1 1 1 1 1 0 0}

# At 0.101 % the ramps run on until the early window reaches the step, at
# the check of 850 ns, and the seeded start that leaves the third mode at
# 180 ns stops at 700 ns, the first check whose early window is in order.
set start_past [start_deck past {time < 420n ? 400 / 1.00101 : 400} \
    {time < 420n ? 600 * 1.00101 : 600} 1200 180n]
check  start_deck_past {
    set figures [post_figures $start_past startup]
    list [post_near $figures stop_ramp_low_ns 850] [post_near $figures stop_ramp_high_ns 850] \
        [post_near $figures stop_seeded_ns 700] [dict get $figures ok] [dict get $figures t_ns]
} {1 1 1 1 0}
check  start_deck_checks {
    regexp -all {startup_stop: ramp_low at} [start_log $start_past]
} 6

# A rule that cannot run leaves ngspice without an answer, and the run
# must fail on an error in its log.
check  start_deck_no_rule {
    set folder [start_deck no_rule 400 600 1200 0 [file join $start_dir none]]
    set log [start_log $folder]
    list [string match {*couldn't read file*startup_stop.tcl*} $log] [regexp -line {^Error:} $log]
} {1 1}

file delete -force $start_dir
