# ==============================================================================
# clock.tcl   ring VCO frequency, start-up and command phases
# ==============================================================================

namespace eval clock {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable stopped_swing  0.1
    variable final_match    0.001
    variable settle_band    0.01
    variable least_pulses   4
    variable failing_gap_ps -1000
}

# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

proc clock::read_text {path what} {
    if {![file isfile $path]} {
        error "clock: no $what file $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc clock::read_wave {path} {
    variable number
    set text [read_text $path wave]
    set name [file tail $path]
    if {[string trim $text] eq ""} {
        error "clock: empty wave file $name"
    }
    set lines [split [string trimright $text] \n]

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        error "clock: header of $name begins with '[lindex $header 0]', not 'time'"
    }
    foreach column $header {
        if {[incr seen($column)] > 1} {
            error "clock: repeated column $column in $name"
        }
    }
    set width [llength $header]
    if {[llength $lines] == 1} {
        error "clock: no samples in $name"
    }
    if {[llength $lines] == 2} {
        error "clock: one sample in $name, a wave needs 2"
    }

    set line_number 1
    set last {}
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        set where "$name:$line_number"
        if {[llength $fields] != $width} {
            error "clock: [llength $fields] fields at $where, not $width"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "clock: '$field' at $where is not a number"
            }
        }
        set t [lindex $fields 0]
        if {$last ne {} && $t <= $last} {
            error "clock: time $t at $where does not follow $last"
        }
        set last $t
        set index 0
        foreach field $fields {
            lappend columns($index) $field
            incr index
        }
    }

    set wave [dict create]
    set index 0
    foreach column $header {
        dict set wave $column $columns($index)
        incr index
    }
    return $wave
}

proc clock::column {wave name} {
    if {![dict exists $wave $name]} {
        error "clock: no column $name in the wave, which has [join [dict keys $wave] { }]"
    }
    return [dict get $wave $name]
}

proc clock::read_plan {path required optional} {
    variable number
    set text [read_text $path plan]
    set name [file tail $path]
    if {[string trim $text] eq ""} {
        error "clock: empty plan file $name"
    }
    set plan [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set values [lassign $words key]
        set where "$key at $name:$line_number"
        if {$key ni $required && $key ni $optional} {
            error "clock: unknown key $where"
        }
        if {[dict exists $plan $key]} {
            error "clock: repeated $where"
        }
        if {[llength $values] == 0} {
            error "clock: no value for $where"
        }
        foreach value $values {
            if {![regexp $number $value]} {
                error "clock: $where '$value' is not a number"
            }
        }
        dict set plan $key $values
    }
    foreach key $required {
        if {![dict exists $plan $key]} {
            error "clock: no $key in $name"
        }
    }
    return $plan
}

# ------------------------------------------------------------------------------
# Crossings and periods
# ------------------------------------------------------------------------------

# A sample at or above the level counts as high, so a waveform that touches
# the level and turns back crosses it once each way at the same instant.
proc clock::crossings {time values level edge from to} {
    if {$edge ni {rise fall both}} {
        error "clock: edge '$edge' is not rise, fall or both"
    }
    if {[llength $time] != [llength $values]} {
        error "clock: [llength $time] times and [llength $values] values"
    }
    set count [llength $time]
    set index [expr {max(0, [lsearch -sorted -real -bisect $time $from])}]
    set ta [lindex $time $index]
    set va [lindex $values $index]
    set result {}
    for {incr index} {$index < $count && $ta <= $to} {incr index} {
        set tb [lindex $time $index]
        set vb [lindex $values $index]
        if {$va < $level && $vb >= $level} {
            set sense rise
        } elseif {$va >= $level && $vb < $level} {
            set sense fall
        } else {
            set sense {}
        }
        if {$sense ne {} && ($edge eq "both" || $edge eq $sense)} {
            set t [expr {$ta + double($level - $va) / ($vb - $va) * ($tb - $ta)}]
            if {$t >= $from && $t <= $to} {
                lappend result $t
            }
        }
        set ta $tb
        set va $vb
    }
    return $result
}

# Mean period over the whole periods between the first and last crossing,
# or 0 without a whole period
proc clock::mean_period {rises} {
    if {[llength $rises] < 2} {
        return 0
    }
    expr {double([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}
}

# Values of the samples from from to to, both included
proc clock::inside {time values from to} {
    set first [lsearch -sorted -real -bisect $time $from]
    if {$first < 0 || [lindex $time $first] < $from} {
        incr first
    }
    set last [lsearch -sorted -real -bisect $time $to]
    lrange $values $first $last
}

proc clock::swing {time values from to} {
    set inside [inside $time $values $from $to]
    if {[llength $inside] == 0} {
        return 0
    }
    expr {[tcl::mathfunc::max {*}$inside] - [tcl::mathfunc::min {*}$inside]}
}

proc clock::frequency {time values level from to {least 20}} {
    variable stopped_swing
    if {$least < 1} {
        error "clock: frequency over $least periods"
    }
    if {[swing $time $values $from $to] < $stopped_swing * abs($level)} {
        return 0
    }
    set rises [crossings $time $values $level rise $from $to]
    if {[llength $rises] < $least + 1} {
        return 0
    }
    expr {1.0 / [mean_period $rises]}
}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# A ring that stays quiet after the ramp and then starts at its final period
# would have no period outside the band. The wait from the ramp to the first
# rising crossing is therefore taken as one more period when it is longer
# than the band allows.
proc clock::settle {time values level ramp_end stop {window 100e-9} {apart 300e-9}} {
    variable final_match
    variable settle_band
    if {!($window > 0) || $apart < 0 || !($stop > $ramp_end)} {
        error "clock: settle windows of $window s, $apart s apart, up to $stop s after a ramp to $ramp_end s"
    }
    set late_from  [expr {$stop - $window}]
    set early_to   [expr {$late_from - $apart}]
    set early_from [expr {$early_to - $window}]
    set late  [mean_period [crossings $time $values $level rise $late_from $stop]]
    set early [mean_period [crossings $time $values $level rise $early_from $early_to]]
    # The match is taken as a difference, because early / late - 1 rounds
    # 0.1 % exactly past the limit where the late period is the longer.
    if {$late == 0 || $early == 0 || abs($early - $late) > $final_match * $late} {
        return [dict create settled 0 t_ns [expr {($stop - $ramp_end) * 1e9}] final_ps 0]
    }

    set rises [crossings $time $values $level rise $ramp_end $stop]
    set outside $ramp_end
    if {[lindex $rises 0] - $ramp_end > (1 + $settle_band) * $late} {
        set outside [lindex $rises 0]
    }
    foreach start [lrange $rises 0 end-1] end [lrange $rises 1 end] {
        if {abs(($end - $start) / $late - 1) > $settle_band} {
            set outside $end
        }
    }
    return [dict create settled 1 t_ns [expr {($outside - $ramp_end) * 1e9}] \
        final_ps [expr {$late * 1e12}]]
}

# One start of benches/startup.sp, read up to the stop in its plan. The
# start is over once the two windows of settle agree and the phases are in
# order in both, and the deck stops a run early on exactly this rule. A
# start that has not settled reads the whole planned run as its time, even
# where its plan stops earlier.
proc clock::start {folder case ring_names phase_names {window 100e-9} {apart 300e-9}} {
    set plan [read_plan [file join $folder startup_$case.plan] {vdd ramp_end stop run_end} {}]
    foreach key {vdd ramp_end stop run_end} {
        set values [dict get $plan $key]
        if {[llength $values] != 1} {
            error "clock: $key of startup_$case.plan has [llength $values] values, not 1"
        }
        set $key [lindex $values 0]
    }
    if {!($vdd > 0)} {
        error "clock: supply of $vdd V in startup_$case.plan"
    }
    if {$stop > $run_end} {
        error "clock: start $case stops at $stop s, after the end of its run at $run_end s"
    }

    # Both windows must lie after the ramp. The slack of a part in 1e9 keeps
    # a stop at exactly the first check from rounding below it.
    if {$stop - $ramp_end < (2 * $window + $apart) * (1 - 1e-9)} {
        error "clock: start $case stops at $stop s, too soon after the ramp ends at $ramp_end s\
            for both windows"
    }
    set wave [read_wave [file join $folder startup_$case.dat]]
    set time [column $wave time]
    if {[lindex $time end] < $stop} {
        error "clock: startup_$case.dat ends at [lindex $time end] s, before the stop at $stop s"
    }

    # Ring period
    lassign $ring_names positive negative
    set ring [lmap p [column $wave $positive] n [column $wave $negative] {expr {$p - $n}}]
    set settle [settle $time $ring 0 $ramp_end $stop $window $apart]

    # Order of the phases in both windows
    set late_from  [expr {$stop - $window}]
    set early_to   [expr {$late_from - $apart}]
    set early_from [expr {$early_to - $window}]
    set orders {}
    foreach {from to} [list $early_from $early_to $late_from $stop] {
        set lists [lmap name $phase_names {
            crossings $time [column $wave $name] [expr {$vdd / 2.0}] rise $from $to
        }]
        lappend orders [in_order $lists]
    }
    lassign $orders order_early order_late

    set settled [dict get $settle settled]
    set t_ns    [dict get $settle t_ns]
    if {!$settled} {
        set t_ns [expr {($run_end - $ramp_end) * 1e9}]
    }
    return [dict create over [expr {$settled && $order_early && $order_late}] settled $settled \
        t_ns $t_ns final_ps [dict get $settle final_ps] order_early $order_early \
        order_late $order_late stop_ns [expr {$stop * 1e9}] run_end_ns [expr {$run_end * 1e9}]]
}

# ------------------------------------------------------------------------------
# Command phases
# ------------------------------------------------------------------------------

proc clock::in_order {phase_lists} {
    if {[llength $phase_lists] != 8} {
        error "clock: [llength $phase_lists] phases, not 8"
    }
    set edges {}
    set phase 0
    foreach rises $phase_lists {
        if {[llength $rises] == 0} {
            return 0
        }
        foreach t $rises {
            lappend edges [list $t $phase]
        }
        incr phase
    }
    set previous {}
    foreach edge [lsort -real -index 0 $edges] {
        set phase [lindex $edge 1]
        if {$previous ne {} && $phase != ($previous + 1) % 8} {
            return 0
        }
        set previous $phase
    }
    return 1
}

# Pulses that rise and fall inside the window, as {rise fall}. Crossings of
# one level alternate, so each rise pairs with the fall after it.
proc clock::pulses {time values level from to} {
    set rises [crossings $time $values $level rise $from $to]
    set falls [crossings $time $values $level fall $from $to]
    if {[llength $rises] > 0 && [llength $falls] > 0 && [lindex $falls 0] < [lindex $rises 0]} {
        set falls [lrange $falls 1 end]
    }
    set result {}
    foreach rise $rises fall $falls {
        if {$rise eq {} || $fall eq {}} {
            break
        }
        lappend result [list $rise $fall]
    }
    return $result
}

# Time from each start to the first end after it, where no other start
# comes between them
proc clock::spans {starts ends} {
    set result {}
    set index 0
    set count [llength $ends]
    foreach start $starts next [lrange $starts 1 end] {
        while {$index < $count && [lindex $ends $index] <= $start} {
            incr index
        }
        if {$index == $count} {
            break
        }
        set end [lindex $ends $index]
        if {$next eq {} || $end < $next} {
            lappend result [expr {$end - $start}]
        }
    }
    return $result
}

proc clock::mean {values} {
    expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}
}

proc clock::phases {wave names vdd from to} {
    variable number
    variable least_pulses
    variable failing_gap_ps
    if {[llength $names] != 8} {
        error "clock: [llength $names] phase columns, not 8"
    }
    if {![regexp $number $vdd] || !($vdd > 0)} {
        error "clock: supply of $vdd V"
    }
    set time [column $wave time]
    set half [expr {$vdd / 2.0}]
    set low  [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set failing [dict create fo_mhz 0 gap_ps $failing_gap_ps gap_pair 0 width_pct 0 \
        width_spread_pct 0 spread_phase 0 edge_ps 0 edge_mean_ps 0 in_order 0]

    # Pulses and rising crossings of each phase
    set signals {}
    set trains  {}
    set rises   {}
    foreach name $names {
        set values [column $wave $name]
        set train  [pulses $time $values $half $from $to]
        if {[llength $train] < $least_pulses} {
            return $failing
        }
        lappend signals $values
        lappend trains  $train
        lappend rises   [crossings $time $values $half rise $from $to]
    }
    set span  0.0
    set count 0
    foreach phase_rises $rises {
        set span [expr {$span + [lindex $phase_rises end] - [lindex $phase_rises 0]}]
        incr count [expr {[llength $phase_rises] - 1}]
    }
    set period [expr {$span / $count}]

    # Gaps from each fall to the nearest rise of the next phase. The next
    # phase is searched one period past the window, so that a fall near
    # either end still finds its partner.
    set gap_ps   {}
    set gap_pair 0
    for {set phase 0} {$phase < 8} {incr phase} {
        set next  [expr {($phase + 1) % 8}]
        set falls [crossings $time [lindex $signals $phase] $half fall $from $to]
        set near  [crossings $time [lindex $signals $next] $half rise \
            [expr {$from - $period}] [expr {$to + $period}]]
        set least {}
        foreach fall $falls {
            set index [lsearch -sorted -real -bisect $near $fall]
            set gap {}
            foreach candidate [list [lindex $near $index] [lindex $near $index+1]] {
                if {$candidate ne {} && ($gap eq {} || abs($candidate - $fall) < abs($gap))} {
                    set gap [expr {$candidate - $fall}]
                }
            }
            if {$gap ne {} && abs($gap) <= $period / 2 && ($least eq {} || $gap < $least)} {
                set least $gap
            }
        }
        set least [expr {$least eq {} ? $failing_gap_ps : $least * 1e12}]
        if {$gap_ps eq {} || $least < $gap_ps} {
            set gap_ps   $least
            set gap_pair $phase
        }
    }

    # Widths, and their spread between alternate pulses
    set widths {}
    set spread 0.0
    set spread_phase 0
    set phase 0
    foreach train $trains {
        set odd  {}
        set even {}
        foreach {first second} $train {
            lappend odd [expr {[lindex $first 1] - [lindex $first 0]}]
            if {$second ne {}} {
                lappend even [expr {[lindex $second 1] - [lindex $second 0]}]
            }
        }
        set all [concat $odd $even]
        lappend widths {*}$all
        set phase_spread [expr {abs([mean $odd] - [mean $even]) / [mean $all] * 100}]
        if {$phase_spread > $spread} {
            set spread       $phase_spread
            set spread_phase $phase
        }
        incr phase
    }

    # Edges from 20 % to 80 % of the supply
    set edges {}
    foreach values $signals {
        lappend edges {*}[spans \
            [crossings $time $values $low rise $from $to] [crossings $time $values $high rise $from $to]]
        lappend edges {*}[spans \
            [crossings $time $values $high fall $from $to] [crossings $time $values $low fall $from $to]]
    }

    # A pulse whose top stays under 80 % or whose trough before it stays at
    # or over 20 % has no 20-80 % time on either of its edges. Each such
    # edge is counted as a whole period, so that a clock short of the rails
    # never reads better than one with real edges. A sample on a level
    # counts as above it, as in crossings, and half supply joins the samples
    # because both ends of each interval lie on it.
    foreach values $signals train $trains {
        set previous {}
        foreach pulse $train {
            lassign $pulse rise fall
            if {[tcl::mathfunc::max $half {*}[inside $time $values $rise $fall]] < $high} {
                lappend edges $period $period
            }
            if {$previous ne {}
                    && [tcl::mathfunc::min $half {*}[inside $time $values $previous $rise]] >= $low} {
                lappend edges $period $period
            }
            set previous $fall
        }
    }
    if {[llength $edges] == 0} {
        set edge_ps      0
        set edge_mean_ps 0
    } else {
        set edge_ps      [expr {[tcl::mathfunc::max {*}$edges] * 1e12}]
        set edge_mean_ps [expr {[mean $edges] * 1e12}]
    }

    return [dict create \
        fo_mhz           [expr {[frequency $time [lindex $signals 0] $half $from $to] / 1e6}] \
        gap_ps           $gap_ps \
        gap_pair         $gap_pair \
        width_pct        [expr {[mean $widths] / $period * 100}] \
        width_spread_pct $spread \
        spread_phase     $spread_phase \
        edge_ps          $edge_ps \
        edge_mean_ps     $edge_mean_ps \
        in_order         [in_order $rises]]
}

# ------------------------------------------------------------------------------
# Supply and tuning
# ------------------------------------------------------------------------------

proc clock::value_at {time values index t} {
    if {$index >= [llength $time] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $time $index]
    set va [lindex $values $index]
    set tb [lindex $time $index+1]
    set vb [lindex $values $index+1]
    expr {$va + double($vb - $va) * ($t - $ta) / ($tb - $ta)}
}

proc clock::average {time values from to} {
    if {[llength $time] != [llength $values] || [llength $time] < 2} {
        error "clock: [llength $time] times and [llength $values] values"
    }
    if {!($to > $from)} {
        error "clock: average from $from s to $to s"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        error "clock: average from $from s to $to s is outside the samples from [lindex $time 0] s to [lindex $time end] s"
    }
    set first [lsearch -sorted -real -bisect $time $from]
    set last  [lsearch -sorted -real -bisect $time $to]
    set ta  $from
    set va  [value_at $time $values $first $from]
    set sum 0.0
    for {set index [expr {$first + 1}]} {$index <= $last} {incr index} {
        set tb [lindex $time $index]
        set vb [lindex $values $index]
        set sum [expr {$sum + ($tb - $ta) * ($va + $vb) / 2.0}]
        set ta $tb
        set va $vb
    }
    set vb [value_at $time $values $last $to]
    set sum [expr {$sum + ($to - $ta) * ($va + $vb) / 2.0}]
    expr {$sum / ($to - $from)}
}

proc clock::shift_pct {f0 fplus fminus} {
    if {$f0 == 0} {
        return 100
    }
    expr {100.0 * max(abs($fplus / double($f0) - 1), abs($fminus / double($f0) - 1))}
}

proc clock::tuning {steps} {
    variable number
    if {[llength $steps] < 2} {
        error "clock: [llength $steps] tuning steps, not at least 2"
    }
    set monotonic 1
    set previous {}
    foreach step $steps {
        if {[llength $step] != 3} {
            error "clock: tuning step '$step' is not vctrl, fo_mhz and in_order"
        }
        foreach value $step {
            if {![regexp $number $value]} {
                error "clock: tuning step '$step' holds '$value', not a number"
            }
        }
        lassign $step vctrl fo order
        if {$previous ne {}} {
            lassign $previous previous_vctrl previous_fo
            if {$vctrl <= $previous_vctrl} {
                error "clock: VCTRL $vctrl V does not follow $previous_vctrl V"
            }
            if {$fo <= $previous_fo} {
                set monotonic 0
            }
        }
        if {!($fo > 0) || $order != 1} {
            set monotonic 0
        }
        set previous $step
    }
    lassign [lindex $steps 0] first_vctrl first_fo
    lassign [lindex $steps end] last_vctrl last_fo
    return [dict create \
        fo_low_mhz     $first_fo \
        fo_high_mhz    $last_fo \
        monotonic      $monotonic \
        kvco_mhz_per_v [expr {($last_fo - $first_fo) / double($last_vctrl - $first_vctrl)}]]
}
