# ==============================================================================
# tune.test.tcl   VCTRL tuning block on a behavioural ring in ngspice
# ==============================================================================

set tune_dir   [file join $root build tests tune]
set tune_cases [file join $root tests cases tune]
file delete -force $tune_dir
file mkdir $tune_dir

set tune_controls {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0}
set tune_linear   {1000 + 2000 * v(ctl)}

# ------------------------------------------------------------------------------
# Runs of the ring deck
# ------------------------------------------------------------------------------

# Frequencies in MHz of the law low + slope * VCTRL at each table control,
# scaled by factor
proc tune_line {low slope {factor 1.0}} {
    global tune_controls
    lmap v $tune_controls {expr {$factor * ($low + $slope * $v)}}
}

# Table include with the frequencies of the three corners
proc tune_table {typical hot cold} {
    global tune_controls
    set text "* table.inc   stand-in VCTRL table of the ring deck\n\n.control\n"
    foreach corner {tt ss_hot ff_cold} frequencies [list $typical $hot $cold] {
        append text "compose tab_v_$corner values $tune_controls\n"
        append text "compose tab_f_$corner values $frequencies\n"
    }
    append text ".endc\n"
}

# The printed vctrl_v, tune_error_pct and tune_runs of one run of the ring
# with the frequency law in MHz of v(ctl), tuned to target MHz. The timing
# window is periods of the target long.
proc tune_run {name law target table {temp 27} {periods 60} {runs 3} {start 0} {tail 0} {temp_c -1000}} {
    global root tune_dir tune_cases
    set folder [file join $tune_dir $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root benches tune.ctl] $folder

    set channel [open [file join $tune_cases ring.sp]]
    set deck [read $channel]
    close $channel
    set channel [open [file join $folder ring.sp] w]
    puts -nonewline $channel [string map [list @LAW@ $law @TARGET@ $target @TEMP@ $temp @PERIODS@ $periods \
        @RUNS@ $runs @START@ $start @TAIL@ $tail @TEMPC@ $temp_c] $deck]
    close $channel
    set channel [open [file join $folder table.inc] w]
    puts -nonewline $channel $table
    close $channel

    catch {exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ring.sp >run.log 2>&1"}
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    if {[regexp -line -nocase {^.*\merror\M.*$} $log line]} {
        error "ngspice: [string trim $line]"
    }
    set figures [dict create]
    foreach name {vctrl_v tune_error_pct tune_runs run_end} {
        if {![regexp -line "^$name = (\\S+)\$" $log - value] || ![string is double -strict $value]} {
            error "no $name in the ngspice output"
        }
        dict set figures $name $value
    }
    foreach {- run vctrl fo} [regexp -all -line -inline {^tune run (\d+) at (\S+) V: (\S+) MHz$} $log] {
        dict set figures run${run}_v $vctrl
        dict set figures run${run}_mhz $fo
    }
    return $figures
}

proc tune_near {figures name value tolerance} {
    expr {abs([dict get $figures $name] - $value) <= $tolerance}
}

set tune_exact [tune_line 1000 2000]

# ------------------------------------------------------------------------------
# Table and corrections
# ------------------------------------------------------------------------------

# The other corners' tables are off, so one run shows the typical one taken.
check  tune_table_exact {
    set figures [tune_run table_exact $tune_linear 2000 \
        [tune_table $tune_exact [tune_line 1000 2000 0.9] [tune_line 1000 2000 1.1]]]
    list [dict get $figures tune_runs] [tune_near $figures vctrl_v 0.5 1e-6] \
        [tune_near $figures tune_error_pct 0 0.5]
} {1 1 1}

# The table 10 % high starts the ring 9 % slow. The printed control is the
# law's inverse at the printed error, as both belong to the last run.
check  tune_table_off {
    set figures [tune_run table_off $tune_linear 2000 \
        [tune_table [tune_line 1000 2000 1.1] $tune_exact $tune_exact]]
    set fo [expr {2000 * (1 + [dict get $figures tune_error_pct] / 100)}]
    list [expr {[dict get $figures tune_runs] <= 3}] [tune_near $figures tune_error_pct 0 0.5] \
        [tune_near $figures vctrl_v 0.5 0.005] [tune_near $figures vctrl_v [expr {($fo - 1000) / 2000}] 2.5e-4]
} {1 1 1 1}

# A window of 55 periods. A table 12 % high starts
# the ring 10.7 % slow, and the two corrections reach the target from there.
check  tune_slow_start {
    set figures [tune_run slow_start $tune_linear 2000 \
        [tune_table [tune_line 1000 2000 1.12] $tune_exact $tune_exact] 27 55]
    list [expr {[dict get $figures tune_runs] <= 3}] [tune_near $figures tune_error_pct 0 0.5]
} {1 1}

# A ring stopped below 0.4 V reads 0 MHz from the table's start at 0.1 V.
# The first correction bisects up to 0.55 V, where the ring runs at 1875 MHz,
# and the secant through both runs gives 0.58 V and 1950 MHz.
check  tune_stopped_low {
    set figures [tune_run stopped_low {v(ctl) < 0.4 ? 0 : 1500 + 2500 * (v(ctl) - 0.4)} 2000 \
        [tune_table [tune_line 1900 1000] $tune_exact $tune_exact]]
    list [dict get $figures tune_runs] [tune_near $figures vctrl_v 0.58 5e-4] \
        [tune_near $figures tune_error_pct -2.5 0.05]
} {3 1 1}

# ------------------------------------------------------------------------------
# Slopes the secant cannot use
# ------------------------------------------------------------------------------

# 1800 MHz at any control from 0.5 V and 0.6 V
check  tune_flat {
    set figures [tune_run flat 1800 2000 [tune_table $tune_exact $tune_exact $tune_exact]]
    set vctrl [dict get $figures vctrl_v]
    list [dict get $figures tune_runs] [expr {$vctrl >= 0.1 && $vctrl <= 1.0}] \
        [tune_near $figures tune_error_pct -10 0.05]
} {3 1 1}

# Two runs at one frequency give a slope of zero, which bisects from 0.6 V
# towards 1.0 V.
check  tune_flat_bisects {
    set figures [tune_run flat_bisects 1800 2000 [tune_table $tune_exact $tune_exact $tune_exact]]
    list [tune_near $figures run2_v 0.6 5e-4] [tune_near $figures run3_v 0.8 5e-4] \
        [tune_near $figures tune_error_pct -10 0.05]
} {1 1 1}

# 1810 MHz at 0.5 V and 1811.9 MHz at 0.595 V, a slope of 20 MHz/V that
# throws the secant far out of range, so the last step bisects to 0.7975 V
check  tune_nearly_flat {
    set figures [tune_run nearly_flat {1800 + 20 * v(ctl)} 2000 \
        [tune_table $tune_exact $tune_exact $tune_exact]]
    list [dict get $figures tune_runs] [tune_near $figures vctrl_v 0.7975 5e-4] \
        [tune_near $figures tune_error_pct [expr {100 * (1815.95 / 2000 - 1)}] 0.05]
} {3 1 1}

# 2200 MHz at the table's 0.4 V, and 2600 MHz at 0.2 V along the table
# slope. The falling secant bisects from 0.2 V towards 0.1 V, where the ring
# runs at 2700 MHz, so the first run is the nearest and is kept.
check  tune_falling {
    set figures [tune_run falling {3000 - 2000 * v(ctl)} 1800 \
        [tune_table $tune_exact $tune_exact $tune_exact]]
    list [dict get $figures tune_runs] [tune_near $figures run3_v 0.15 5e-4] \
        [tune_near $figures vctrl_v 0.4 5e-4] [tune_near $figures tune_error_pct 22.222 0.05]
} {3 1 1 1}

# ------------------------------------------------------------------------------
# Start from a state's control
# ------------------------------------------------------------------------------

# The state's control gives 0.45 % above the target, inside the tolerance of
# 0.5 %, and 0.55 % just past it, where one secant step along the table
# slope reaches the target.
foreach {name error runs} {inside 0.45 1 past 0.55 2} {
    check tune_state_$name {
        set start [expr {(2000 * (1 + $error / 100.0) - 1000) / 2000}]
        set figures [tune_run state_$name $tune_linear 2000 \
            [tune_table $tune_exact $tune_exact $tune_exact] 27 20 2 $start]
        list [dict get $figures tune_runs] [tune_near $figures run1_v $start 1e-6] \
            [tune_near $figures tune_error_pct [expr {$runs == 1 ? $error : 0}] 0.02]
    } [list $runs 1 1]
}

# Tuning runs that end with the window, as those of the pushing bench, are
# followed by one run of the whole length at the kept control.
check  tune_state_tail {
    set figures [tune_run state_tail $tune_linear 2000 \
        [tune_table $tune_exact $tune_exact $tune_exact] 27 20 2 0.5055 100e-9]
    list [dict get $figures tune_runs] [tune_near $figures tune_error_pct 0 0.02] \
        [tune_near $figures run_end [expr {5e-9 + 21 / 2000e6 + 100e-9}] 1e-12]
} {2 1 1}

# A mismatch sample runs once at the state's control, 3 % off or not.
check  tune_state_once {
    set figures [tune_run state_once $tune_linear 2000 \
        [tune_table $tune_exact $tune_exact $tune_exact] 27 20 1 0.53]
    list [dict get $figures tune_runs] [tune_near $figures tune_error_pct 3 0.02]
} {1 1}

# The ring reaches 3000 MHz at 1.0 V and the target is 3200 MHz.
check  tune_above_range {
    set figures [tune_run above_range $tune_linear 3200 [tune_table $tune_exact $tune_exact $tune_exact]]
    list [dict get $figures tune_runs] [expr {[dict get $figures vctrl_v] <= 1.0}] \
        [tune_near $figures vctrl_v 1.0 1e-6] [tune_near $figures tune_error_pct -6.25 0.05]
} {3 1 1 1}

# ------------------------------------------------------------------------------
# Corner by temperature
# ------------------------------------------------------------------------------

foreach {corner temp typical hot cold} [list \
    hot  125 [tune_line 1000 2000 1.1] $tune_exact                [tune_line 1000 2000 0.9] \
    cold -40 [tune_line 1000 2000 1.1] [tune_line 1000 2000 0.9] $tune_exact \
] {
    check tune_corner_$corner {
        set figures [tune_run corner_$corner $tune_linear 2000 [tune_table $typical $hot $cold] $temp]
        list [dict get $figures tune_runs] [tune_near $figures vctrl_v 0.5 1e-6]
    } {1 1}
}

# A temperature given by the deck picks the table without an operating
# point, whatever the simulator's temperature.
check  tune_corner_given {
    set figures [tune_run corner_given $tune_linear 2000 \
        [tune_table [tune_line 1000 2000 1.1] $tune_exact [tune_line 1000 2000 0.9]] 27 60 3 0 0 125]
    list [dict get $figures tune_runs] [tune_near $figures vctrl_v 0.5 1e-6]
} {1 1}

# A temperature given by the deck picks the table without an operating
# point, whatever the simulator's temperature.
check  tune_corner_given {
    set figures [tune_run corner_given $tune_linear 2000 \
        [tune_table [tune_line 1000 2000 1.1] $tune_exact [tune_line 1000 2000 0.9]] 27 60 3 0 0 125]
    list [dict get $figures tune_runs] [tune_near $figures vctrl_v 0.5 1e-6]
} {1 1}

file delete -force $tune_dir
