# ==============================================================================
# cost.test.tcl   settling fit and cost figures of char/cost.tcl
# ==============================================================================

source [file join $root char cost.tcl]

set cost_dir [file join $root build tests cost]
file delete -force $cost_dir
file mkdir $cost_dir

proc cost_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

# Nested subcircuits, ng ignored, a continuation line and a capacitor
cost_write [file join $cost_dir netlist leaf.spice] {.subckt leaf A B
XM1 A B 0 0 sg13_lv_nmos w=1u l=0.13u ng=4
XM2 A B 0 0 sg13_lv_pmos
+ w=2u l=0.13u ng=1
XC1 A B cap_cmim w=5u l=5u
.ends leaf
}
cost_write [file join $cost_dir netlist top.spice] {.subckt top A B
X1 A B leaf
X2 B A leaf
XM3 A A 0 0 sg13_lv_nmos w=1u l=1u
.ends top
}
check  cost_mosfets_nested {
    set counts [cost::mosfets [file join $cost_dir netlist]]
    list [dict get $counts leaf] [dict get $counts top]
} {2 5}
cost_write [file join $cost_dir loop loop.spice] {.subckt loop A
X1 A loop
.ends loop
}
fails  cost_mosfets_loop {cost::mosfets [file join $cost_dir loop]} {NONE} {*loop contains itself*}
fails  cost_parts_missing {cost::parts [file join $cost_dir netlist]} {NONE} {*no subcircuit vco*}
check  cost_parts_schematic {
    set parts [cost::parts [file join $root schematic]]
    expr {[dict get $parts npath_bpf] == [dict get $parts vco] + [dict get $parts xor_bank]
        + [dict get $parts filter_core] && [dict get $parts ring] == 40}
} 1

# ------------------------------------------------------------------------------
# Control voltage
# ------------------------------------------------------------------------------

check  cost_control_inside {cost::control {0.1 0.2 0.3} {200 300 500} 400} 0.25
check  cost_control_at_end {cost::control {0.1 0.2 0.3} {200 300 500} 500} 0.3
fails  cost_control_past_end {cost::control {0.1 0.2 0.3} {200 300 500} 500.01} \
    {NONE} {*outside the table*}
fails  cost_control_below {cost::control {0.1 0.2 0.3} {200 300 500} 199.99} \
    {NONE} {*outside the table*}
fails  cost_control_falling {cost::control {0.1 0.2 0.3} {200 300 290} 295} \
    {NONE} {*does not rise*}
fails  cost_control_lengths {cost::control {0.1 0.2} {200} 200} {NONE} {*table of 2 volts*}
cost_write [file join $cost_dir table.inc] "compose tab_v_tt values 0.1 0.2\ncompose tab_f_tt values 262 3x9\n"
fails  cost_table_garbled {cost::table [file join $cost_dir table.inc]} {NONE} {*'3x9'*not a number*}
# The ring-only points of ff_cold extend a table that starts at 0.4 V, and
# are left out of one that starts lower.
check  cost_vctrl_ring_points {
    format %.5f [cost::vctrl_from {ff_cold {v {0.4 0.5} f {553 623}}} ff_cold 300]
} 0.10068
fails  cost_vctrl_ring_points_unused {
    cost::vctrl_from {ff_cold {v {0.1 0.5} f {400 623}}} ff_cold 300
} {NONE} {*outside the table*}
fails  cost_vctrl_no_corner {cost::vctrl_from {tt {v {0.1 0.5} f {400 623}}} ss_hot 450} \
    {NONE} {*no table for ss_hot*}

# ------------------------------------------------------------------------------
# Counters and CPU time
# ------------------------------------------------------------------------------

set cost_log "Circuit Equations = 10
Total analysis time (seconds) = 3.5
Transient iterations = 500
Transient timepoints = 100
Accepted timepoints = 70
Rejected timepoints = 30
Transient load time = 3.0
Transient timepoints = 120
"
check  cost_usage_last {dict get [cost::usage $cost_log run] points} 120
fails  cost_usage_missing {
    cost::usage [string map {"Rejected timepoints = 30\n" ""} $cost_log] run
} {NONE} {*no 'Rejected timepoints'*}
fails  cost_usage_garbled {
    cost::usage [string map {"iterations = 500" "iterations = 5o0"} $cost_log] run
} {NONE} {*Transient iterations*'5o0'*}

set cost_short {cpu 10.0 points 1000 accepted 700 rejected 300 iterations 4000 load_time 9.0}
set cost_long  {cpu 15.0 points 1500 accepted 1050 rejected 450 iterations 6000 load_time 13.5}
check  cost_difference {
    set delta [cost::difference $cost_short $cost_long 100]
    list [dict get $delta ms_per_ns] [dict get $delta points_per_ns] \
        [dict get $delta iterations_per_pt] [dict get $delta rejected_share] \
        [dict get $delta ms_per_iteration] [dict get $delta ms_per_ns_rate]
} {50.0 5.0 4.0 0.3 2.5 50.0}
fails  cost_difference_reversed {cost::difference $cost_long $cost_short 100} \
    {NONE} {*longer run took no more*}
fails  cost_difference_span {cost::difference $cost_short $cost_long 0} {NONE} {*span of 0 ns*}

set cost_run [file join $cost_dir run]
cost_write [file join $cost_run run.log] $cost_log
cost_write [file join $cost_run time.log] "\tUser time (seconds): 3.25\n\tSystem time (seconds): 0.25\n"
cost_write [file join $cost_run load.txt] "1.0 2.0 3.0 1/2 3\n4.0 5.0 6.0 1/2 3\n"
cost_write [file join $cost_run rc] "0\n"
check  cost_result_good {
    set result [cost::result $cost_run]
    list [dict get $result cpu] [dict get $result load]
} {3.5 {1.0 4.0}}
cost_write [file join $cost_run rc] "1\n"
fails  cost_result_failed {cost::result $cost_run} {NONE} {*ended with code 1*}
cost_write [file join $cost_run rc] "0\n"
file delete [file join $cost_run time.log]
fails  cost_result_no_time {cost::result $cost_run} {NONE} {*no file*time.log*}
cost_write [file join $cost_run time.log] "\tUser time (seconds): 3.25\n"
fails  cost_result_no_system {cost::result $cost_run} {NONE} {*no system time*}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# A clean exponential comes back with its own time constant and final value.
check  cost_fit_exponential {
    set times {}
    set values {}
    for {set index 0} {$index < 200} {incr index} {
        set t [expr {$index * 10e-9}]
        lappend times $t
        lappend values [expr {500 + 2.0 * exp(-$t / 400e-9)}]
    }
    lassign [cost::fit $times $values 0] tau final amplitude
    list [format %.1f [expr {$tau * 1e9}]] [format %.4f $final] [format %.3f $amplitude]
} {400.0 500.0000 2.000}
fails  cost_fit_short {cost::fit {0 1 2 3 4 5 6} {1 1 1 1 1 1 1} 0} {NONE} {*7 points to fit*}

# Fo of 500 MHz steps down by 0.1% at 1 us and comes back to 0.04% below
# 500.0 from 3 us, so a band just wider than 0.04% holds from the last point
# before 3 us and one just narrower never holds.
proc cost_series {} {
    set times {}
    set values {}
    for {set index 0} {$index < 1000} {incr index} {
        set t [expr {$index * 4e-9}]
        lappend times $t
        lappend values [expr {$t < 1e-6 ? 500.0 : ($t < 3e-6 ? 499.5 : 499.8)}]
    }
    return [list $times $values]
}
check  cost_band_times {
    lassign [cost_series] times values
    lassign [cost::band_times $times $values 1e-6 500.0 {0.0401 0.0399} 1] wide narrow
    list [format %.0f [expr {$wide * 1e9}]] $narrow
} {1996 -1}
check  cost_band_times_order {
    lassign [cost_series] times values
    lassign [cost::band_times $times $values 1e-6 500.0 {0.0399 0.0401} 1] narrow wide
    list $narrow [format %.0f [expr {$wide * 1e9}]]
} {-1 1996}
fails  cost_band_few {cost::band_times {0 1} {1 1} 0 1 {0.05} 4} {NONE} {*2 periods for a mean over 4*}

# A ring of 250 MHz gives Fo of 500 MHz, and the mean of a column over each
# period is its own mean.
check  cost_periods_sine {
    set wave [dict create time {} ring {} level {}]
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 10e-12}]
        dict lappend wave time $t
        dict lappend wave ring [expr {sin(2 * acos(-1) * 250e6 * $t + 0.3)}]
        dict lappend wave level [expr {0.5 + 0.1 * sin(2 * acos(-1) * 250e6 * $t)}]
    }
    set series [cost::periods $wave level]
    list [format %.3f [lindex [dict get $series fo] 1]] \
        [format %.4f [lindex [dict get $series level] 1]]
} {500.000 0.5000}
fails  cost_periods_stopped {
    cost::periods [dict create time {0 1e-9 2e-9 3e-9} ring {0.1 0.1 0.1 0.1}] {}
} {NONE} {*0 ring crossings*}
