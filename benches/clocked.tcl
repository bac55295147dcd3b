# ==============================================================================
# clocked.tcl   runs a clocked bench of npath_bpf from its state
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure clock_post.tcl]
source [file join $root measure state.tcl]

namespace eval clocked {
    variable kinds {phases current pushing}

    # Settle before the timing window, from a settled state and from the
    # kick. A mismatch sample moves the bias away from the nominal state, so
    # it settles for four time constants of the tail loop (33 ns at ss_hot).
    # The swing reference filter (about 800 ns) keeps a tail of well under a
    # millivolt, which moves the clock but not the gaps.
    variable settle_state  20n
    variable settle_sample 130n
    variable settle_kick   150n

    # Tuning runs: the state's control and one secant step, or the table
    # and two corrections. A sample is timed without retuning.
    variable runs_state 2
    variable runs_kick  3

    # Supply step of the pushing levels
    variable level_step 0.06

    # A sample further than this from its Fo fails its row.
    variable sample_error_pct 2.0

    # Figure that a sample off its Fo fails, with its failing value
    variable sample_rows {phases {gap_ps -1000}}
}

# ------------------------------------------------------------------------------
# Start and deck
# ------------------------------------------------------------------------------

# The state of a run, or {} where there is none or it is refused: made from
# another netlist, at another supply, or at another control where one is
# asked
proc clocked::state_of {state_path netlist vdd {vctrl {}}} {
    if {![file exists $state_path]} {
        return {}
    }
    set state [state::read $state_path]
    if {![state::usable $state $netlist] || abs([dict get $state vdd] - $vdd) > 1e-6} {
        return {}
    }
    if {$vctrl ne "" && abs([dict get $state vctrl] - $vctrl) > 1e-9} {
        return {}
    }
    return $state
}

proc clocked::ic_lines {state} {
    set lines {}
    dict for {node value} [dict get $state nodes] {
        lappend lines ".ic v($node)=$value"
    }
    join $lines \n
}

# Start of one run: {state_used ic_text start_v settle runs}
proc clocked::start {state_path netlist sample vdd} {
    variable settle_state
    variable settle_sample
    variable settle_kick
    variable runs_state
    variable runs_kick
    global root
    set state [state_of $state_path $netlist $vdd]
    if {$state ne ""} {
        set settle [expr {$sample ? $settle_sample : $settle_state}]
        set runs   [expr {$sample ? 1 : $runs_state}]
        return [list 1 [ic_lines $state] [dict get $state vctrl] $settle $runs]
    }
    set channel [open [file join $root benches kick.ic]]
    set kick [read $channel]
    close $channel
    return [list 0 $kick 0 $settle_kick [expr {$sample ? 1 : $runs_kick}]]
}

# Run deck: the bench's own lines between the cells of the run and its
# start, then the parameters of the corner, which override the deck's
proc clocked::deck {bench header netlist start parameters} {
    set channel [open $bench]
    set lines [split [read $channel] \n]
    close $channel
    set title [lindex $lines 0]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} {
            break
        }
        lappend body $line
    }
    set text "$title\n.include $header\n.include $netlist\n[join $body \n]\n$start\n"
    dict for {name value} $parameters {
        append text ".param $name=$value\n"
    }
    append text ".end\n"
}

# Printed name = value pairs of the ngspice log, for the given names
proc clocked::printed {log names} {
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log - value] || ![string is double -strict $value]} {
            error "clocked: no $name in the ngspice output"
        }
        dict set figures $name $value
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc clocked::run {kind} {
    variable kinds
    global root env
    if {$kind ni $kinds} {
        error "clocked: bench '$kind' is not one of [join $kinds {, }]"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_FO_MHZ SIGNOFF_VDD
            SIGNOFF_TEMP} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "clocked: $name is not set"
        }
    }
    set folder  $env(SIGNOFF_DIR)
    set corner  $env(SIGNOFF_CORNER)
    set fo_mhz  $env(SIGNOFF_FO_MHZ)
    set vdd     $env(SIGNOFF_VDD)
    set sample  [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""}]

    set channel [open $env(SIGNOFF_NETLIST)]
    set netlist [read $channel]
    close $channel
    # signoff sim --at gives 500.0 where the limits give 500
    if {[string is double -strict $fo_mhz] && $fo_mhz == round($fo_mhz)} {
        set fo_mhz [expr {int(round($fo_mhz))}]
    }
    set state_path [file join $root benches state ${corner}_$fo_mhz.ic]
    if {$kind eq "pushing" && !$sample} {
        set levels [levels $state_path $netlist $vdd]
        if {$levels ne ""} {
            return [settled_pushing $folder $levels $fo_mhz]
        }
    }

    lassign [start $state_path $netlist $sample $vdd] used ic start_v settle runs
    set log [simulate $kind $folder $ic [dict create vdd $vdd fo_mhz $fo_mhz settle $settle \
        start_v $start_v runs $runs temp_c $env(SIGNOFF_TEMP)]]
    set figures [dict merge [printed $log {vctrl_v tune_error_pct tune_runs}] \
        [clock_post::$kind $folder]]
    dict set figures state_used $used
    if {$kind eq "pushing"} {
        dict set figures levels_settled 0
    }
    if {$sample} {
        set figures [sample_check $kind $figures]
    }
    return $figures
}

# Writes the run deck of a bench into folder, runs ngspice there and
# returns its log
proc clocked::simulate {kind folder ic parameters} {
    global root env
    file mkdir $folder
    set text [deck [file join $root benches $kind.sp] $env(SIGNOFF_HEADER) \
        $env(SIGNOFF_NETLIST) $ic $parameters]
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $text
    close $channel
    foreach name {vco_table.inc tune.ctl} {
        file copy -force [file join $root benches $name] $folder
    }
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

    set where "[dict get $parameters vdd] V and [dict get $parameters fo_mhz] MHz"
    set status [catch {exec sh -c "cd '$folder' && PDK=ihp-sg13g2 OMP_NUM_THREADS=1\
        ngspice -b run.sp >run.log 2>&1"} message]
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    if {$status} {
        error "clocked: ngspice failed at $where: $message"
    }
    if {[regexp -line -nocase {^.*\merror\M.*$} $log line]} {
        error "clocked: ngspice at $where: [string trim $line]"
    }
    return $log
}

# ------------------------------------------------------------------------------
# Pushing from settled supply levels
# ------------------------------------------------------------------------------

# States of the nominal supply and of the levels 60 mV above and below it,
# all at the nominal control, or {} where any of them is missing or refused
proc clocked::levels {state_path netlist vdd} {
    variable level_step
    set nominal [state_of $state_path $netlist $vdd]
    if {$nominal eq ""} {
        return {}
    }
    set result [dict create nominal $nominal]
    foreach level {above below} sign {1 -1} {
        set path "[file rootname $state_path]_$level.ic"
        set state [state_of $path $netlist [expr {$vdd + $sign * $level_step}] \
            [dict get $nominal vctrl]]
        if {$state eq ""} {
            return {}
        }
        dict set result $level $state
    }
    return $result
}

# The bias filters settle for microseconds after a supply step, so each
# level runs apart from its own settled state, at the nominal control and
# without retuning.
proc clocked::settled_pushing {folder levels fo_mhz} {
    variable settle_state
    set figures [dict create]
    foreach level {nominal above below} {
        set state [dict get $levels $level]
        set log [simulate phases [file join $folder $level] [ic_lines $state] \
            [dict create vdd [dict get $state vdd] fo_mhz $fo_mhz settle $settle_state \
            start_v [dict get $state vctrl] runs 1 temp_c $::env(SIGNOFF_TEMP)]]
        set printed [printed $log {vctrl_v tune_error_pct tune_runs}]
        if {$level eq "nominal"} {
            set figures [dict merge $figures $printed]
        }
        set phases [clock_post::phases [file join $folder $level]]
        dict set figures fo_${level}_mhz [dict get $phases fo_mhz]
    }
    dict set figures shift_pct [clock::shift_pct [dict get $figures fo_nominal_mhz] \
        [dict get $figures fo_above_mhz] [dict get $figures fo_below_mhz]]
    dict set figures state_used 1
    dict set figures levels_settled 1
    return $figures
}

# A mismatch sample further from its Fo than the allowance keeps every
# figure, the row's under a name of its own, and fails its row.
proc clocked::sample_check {kind figures} {
    variable sample_error_pct
    variable sample_rows
    if {![dict exists $sample_rows $kind]} {
        error "clocked: no sample rule for bench $kind"
    }
    if {abs([dict get $figures tune_error_pct]) <= $sample_error_pct} {
        return $figures
    }
    lassign [dict get $sample_rows $kind] name failing
    dict set figures ${name}_measured [dict get $figures $name]
    dict set figures $name $failing
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    try {
        if {$argc != 1} {
            error "clocked: usage: clocked.tcl [join $clocked::kinds |]"
        }
        set figures [clocked::run [lindex $argv 0]]
    } on error message {
        puts stderr $message
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
