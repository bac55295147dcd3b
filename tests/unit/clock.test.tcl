# ==============================================================================
# clock.test.tcl   clock measurement against synthetic waveforms
# ==============================================================================

source [file join $root measure clock.tcl]

set clock_dir   [file join $root build tests clock]
set clock_cases [file join $root tests cases clock]
file delete -force $clock_dir
file mkdir $clock_dir

set clock_vdd    1.2
set clock_period 2.5e-9
set clock_step   50e-12
set clock_pi     [expr {acos(-1)}]
set clock_names  [lmap phase {0 1 2 3 4 5 6 7} {format v(xdut.g%d) $phase}]

# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

# Samples every 50 ps from from to to
proc clock_grid {from to} {
    global clock_step
    set count [expr {round(($to - $from) / $clock_step)}]
    set times {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$from + $index * $clock_step}]
    }
    return $times
}

# Sine between 0 and the supply, started off the level so that no sample
# lies on a crossing
proc clock_sine {times freq} {
    global clock_pi
    lmap t $times {expr {0.6 + 0.6 * sin(2 * $clock_pi * $freq * $t + 0.3)}}
}

# Pulses of one phase, count of them a period apart from start, their widths
# taken from widths in turn, as {rise fall} at half supply
proc clock_train {start widths period count} {
    set pulses {}
    for {set index 0} {$index < $count} {incr index} {
        set rise [expr {$start + $index * $period}]
        lappend pulses [list $rise [expr {$rise + [lindex $widths [expr {$index % [llength $widths]}]]}]]
    }
    return $pulses
}

# Trapezoids from 0 to the supply with ramps of the given length centred on
# the times of the pulses. A crossing interpolated in a segment that lies on
# one ramp is exact, which holds at half supply for ramps of two steps or
# more, and at 20 % and 80 % for ramps that begin on a sample.
proc clock_trapezoids {times pulses ramp} {
    global clock_vdd
    set values {}
    set index 0
    set count [llength $pulses]
    foreach t $times {
        while {$index < $count && $t >= [lindex $pulses $index 1] + $ramp / 2} {
            incr index
        }
        if {$index == $count} {
            lappend values 0.0
            continue
        }
        lassign [lindex $pulses $index] rise fall
        set up   [expr {($t - $rise) / $ramp + 0.5}]
        set down [expr {($fall - $t) / $ramp + 0.5}]
        lappend values [expr {$clock_vdd * max(0.0, min(1.0, $up, $down))}]
    }
    return $values
}

# Wave of eight trains, with one ramp for all or one for each
proc clock_wave {times trains {ramps 100e-12}} {
    global clock_names
    if {[llength $ramps] == 1} {
        set ramps [lrepeat 8 $ramps]
    }
    set wave [dict create time $times]
    foreach name $clock_names train $trains ramp $ramps {
        dict set wave $name [clock_trapezoids $times $train $ramp]
    }
    return $wave
}

# Eight phases at 400 MHz over 24 periods from 1 ns. Gap k in ps is the time
# from the fall of phase k to the rise of phase k + 1, and widths of one
# phase, given as {phase widths}, replace its width.
proc clock_eight {gaps {widths {}}} {
    global clock_period
    set trains {}
    for {set phase 0} {$phase < 8} {incr phase} {
        set start [expr {1e-9 + $phase * $clock_period / 8}]
        set width [list [expr {$clock_period / 8 - [lindex $gaps $phase] * 1e-12}]]
        if {[dict exists $widths $phase]} {
            set width [lmap ps [dict get $widths $phase] {expr {$ps * 1e-12}}]
        }
        lappend trains [clock_train $start $width $clock_period 24]
    }
    return $trains
}

set clock_times [clock_grid 0 [expr {26 * $clock_period}]]
set clock_to    [lindex $clock_times end]
set clock_gaps  {40 35 30 45 50 38 42 36}

proc clock_phases {trains {ramps 100e-12}} {
    global clock_times clock_names clock_vdd clock_to
    clock::phases [clock_wave $clock_times $trains $ramps] $clock_names $clock_vdd 0 $clock_to
}

# Rising crossings of a ring whose period is clock_period times one plus
# the error, a lambda of the time since the ramp taken at the start of each
# period, as a wave of one column g0 with pulses of half a period
proc clock_ring {ramp_end first stop error} {
    global clock_period
    set pulses {}
    set rise [expr {$ramp_end + $first}]
    while {$rise < $stop} {
        set period [expr {$clock_period * (1 + [apply [list t $error] [expr {$rise - $ramp_end}]])}]
        lappend pulses [list $rise [expr {$rise + $period / 2}]]
        set rise [expr {$rise + $period}]
    }
    set times [clock_grid 0 $stop]
    dict create time $times g0 [clock_trapezoids $times $pulses 100e-12]
}

proc clock_settle {wave ramp_end stop} {
    clock::settle [dict get $wave time] [dict get $wave g0] 0.6 $ramp_end $stop
}

proc clock_write {name text} {
    global clock_dir
    set path [file join $clock_dir $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Wave as ngspice writes it, one column of 20 characters each
proc clock_wave_text {wave} {
    set text ""
    foreach name [dict keys $wave] {
        append text [format " %-19s" $name]
    }
    append text \n
    set columns [dict values $wave]
    for {set index 0} {$index < [llength [lindex $columns 0]]} {incr index} {
        foreach column $columns {
            append text [format " %.12e " [lindex $column $index]]
        }
        append text \n
    }
    return $text
}

# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

check  clock_crossings_rise {clock::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 0 4} {0.5 2.5}
check  clock_crossings_fall {clock::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 fall 0 4} {1.5 3.5}
check  clock_crossings_both {clock::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 both 1 3} {1.5 2.5}
check  clock_crossings_touch {
    list [clock::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 rise 0 4] \
        [clock::crossings {0 1 2 3 4} {0 0.5 0 0.5 0} 0.5 both 0 4]
} {1.0 {1.0 1.0 3.0 3.0}}
fails  clock_crossings_edge {clock::crossings {0 1} {0 1} 0.5 up 0 1} {NONE} {clock: edge 'up' is not rise, fall or both}

set clock_long [clock_grid 0 100e-9]
check  clock_frequency_sine {
    within [clock::frequency $clock_long [clock_sine $clock_long 400e6] 0.6 5e-9 95e-9] 400e6 1e-4
} 1

# 317 MHz has no whole number of samples in a period, so the interpolation
# errors of the crossings do not repeat
check  clock_frequency_sine_off_grid {
    within [clock::frequency $clock_long [clock_sine $clock_long 317e6] 0.6 5e-9 95e-9] 317e6 1e-4
} 1
check  clock_frequency_trapezoid {
    set pulses [clock_train 1e-9 1.25e-9 2.5e-9 38]
    within [clock::frequency $clock_long [clock_trapezoids $clock_long $pulses 100e-12] 0.6 0 100e-9] 400e6 1e-4
} 1
check  clock_period_trapezoid {
    set pulses [clock_train 1e-9 1.25e-9 2.5e-9 38]
    set rises  [clock::crossings $clock_long [clock_trapezoids $clock_long $pulses 100e-12] 0.6 rise 0 100e-9]
    list [llength $rises] [close_to [clock::mean_period $rises] 2.5e-9 1e-9]
} {38 1}
check  clock_frequency_constant {clock::frequency $clock_long [lrepeat [llength $clock_long] 0.6] 0.6 0 100e-9} 0

# Burst decaying from full swing with 5 ns, still crossing half supply at
# every period when its swing is below 1 mV
set clock_burst [lmap t $clock_long v [clock_sine $clock_long 400e6] {expr {0.6 + ($v - 0.6) * exp(-$t / 5e-9)}}]
check  clock_frequency_burst {
    list [expr {[llength [clock::crossings $clock_long $clock_burst 0.6 rise 50e-9 100e-9]] >= 19}] \
        [clock::frequency $clock_long $clock_burst 0.6 50e-9 100e-9]
} {1 0}

# Ten periods at full swing, then held low
set clock_short [lmap t $clock_long v [clock_sine $clock_long 400e6] {expr {$t < 25e-9 ? $v : 0.0}}]
check  clock_frequency_few {
    list [clock::frequency $clock_long $clock_short 0.6 0 100e-9] \
        [within [clock::frequency $clock_long $clock_short 0.6 0 100e-9 5] 400e6 1e-4]
} {0 1}
check  clock_frequency_stopped_tuning {
    set constant [clock::frequency $clock_long [lrepeat [llength $clock_long] 1.2] 0.6 0 100e-9]
    set burst    [clock::frequency $clock_long $clock_burst 0.6 50e-9 100e-9]
    list [dict get [clock::tuning [list [list 0.1 $constant 1] {0.2 250 1} {0.3 280 1}]] monotonic] \
        [dict get [clock::tuning [list {0.1 220 1} {0.2 250 1} [list 0.3 [expr {$burst / 1e6}] 1]]] monotonic]
} {0 0}

# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

# The ring runs 20 % slow until a time chosen so that a decay of 20 ns
# brings its period into the 1 % band at t_in, 20 ln 20 ns later
proc clock_start {t_in} {
    set knee [expr {($t_in - 20 * log(20)) * 1e-9}]
    clock_ring 20e-9 0.5e-9 1220e-9 [format {expr {$t < %.15g ? 0.2 : 0.2 * exp(-($t - %.15g) / 20e-9)}} $knee $knee]
}

# From 20 % at 0.5 us in B and A is still 1.9 % apart, well past 0.1 %
check  clock_settle_slow_decay {
    set wave [clock_ring 20e-9 0.5e-9 1020e-9 {expr {0.2 * exp(-$t / 300e-9)}}]
    set result [clock_settle $wave 20e-9 1020e-9]
    list [dict get $result settled] [close_to [dict get $result t_ns] 1000] [dict get $result final_ps]
} {0 1 0}

# The last period outside the band starts before t_in and ends within one
# period after it
check  clock_settle_480 {
    set result [clock_settle [clock_start 480] 20e-9 1220e-9]
    set t_ns [dict get $result t_ns]
    list [dict get $result settled] [expr {$t_ns >= 480 && $t_ns < 480 + 2.525 && $t_ns < 500}] \
        [close_to [dict get $result final_ps] 2500 1e-6]
} {1 1 1}
check  clock_settle_520 {
    set result [clock_settle [clock_start 520] 20e-9 1220e-9]
    set t_ns [dict get $result t_ns]
    list [dict get $result settled] [expr {$t_ns >= 520 && $t_ns < 520 + 2.525 && $t_ns > 500}]
} {1 1}
check  clock_settle_clean {
    set result [clock_settle [clock_ring 20e-9 0.5e-9 1220e-9 {expr 0}] 20e-9 1220e-9]
    list [dict get $result settled] [dict get $result t_ns] [close_to [dict get $result final_ps] 2500 1e-9]
} {1 0.0 1}
check  clock_settle_late_start {
    set result [clock_settle [clock_ring 20e-9 480e-9 1220e-9 {expr 0}] 20e-9 1220e-9]
    list [dict get $result settled] [close_to [dict get $result t_ns] 480 1e-9]
} {1 1}
check  clock_settle_stopped {
    set times  [clock_grid 0 1220e-9]
    set result [clock::settle $times [lrepeat [llength $times] 0.0] 0.6 20e-9 1220e-9]
    list [dict get $result settled] [close_to [dict get $result t_ns] 1200] [dict get $result final_ps]
} {0 1 0}

# ------------------------------------------------------------------------------
# Order of the phases
# ------------------------------------------------------------------------------

# Rising edges of the phases in the given order, that many periods of period
proc clock_order {order period count} {
    set lists {}
    for {set phase 0} {$phase < 8} {incr phase} {
        set position [lsearch $order $phase]
        set rises {}
        for {set index 0} {$index < $count} {incr index} {
            lappend rises [expr {($index + $position / 8.0) * $period}]
        }
        lappend lists $rises
    }
    return $lists
}

check  clock_order_fundamental {clock::in_order [clock_order {0 1 2 3 4 5 6 7} 2.5e-9 5]} 1
check  clock_order_from_g5     {clock::in_order [clock_order {5 6 7 0 1 2 3 4} 2.5e-9 5]} 1
check  clock_order_third_mode  {clock::in_order [clock_order {0 3 6 1 4 7 2 5} 0.833e-9 15]} 0
check  clock_order_reversed    {clock::in_order [clock_order {7 6 5 4 3 2 1 0} 2.5e-9 5]} 0
check  clock_order_empty {
    clock::in_order [lreplace [clock_order {0 1 2 3 4 5 6 7} 2.5e-9 5] 3 3 {}]
} 0
check  clock_order_twice {
    set lists [clock_order {0 1 2 3 4 5 6 7} 2.5e-9 5]
    lset lists 4 [lsort -real [concat [lindex $lists 4] 6.1e-9]]
    clock::in_order $lists
} 0
fails  clock_order_seven {clock::in_order {1 2 3 4 5 6 7}} {NONE} {clock: 7 phases, not 8}

# ------------------------------------------------------------------------------
# Command phases
# ------------------------------------------------------------------------------

check  clock_phases_keys {
    dict keys [clock_phases [clock_eight $clock_gaps]]
} {fo_mhz gap_ps gap_pair width_pct width_spread_pct spread_phase edge_ps edge_mean_ps in_order}
check  clock_phases_fundamental {
    set figures [clock_phases [clock_eight $clock_gaps]]
    list [within [dict get $figures fo_mhz] 400 1e-9] [dict get $figures in_order]
} {1 1}

foreach {name pair gap} {pair_2 2 12 pair_6 6 12 pair_7 7 12 overlap 4 -20} {
    check clock_gap_$name {
        set figures [clock_phases [clock_eight [lreplace $clock_gaps $pair $pair $gap]]]
        list [expr {abs([dict get $figures gap_ps] - $gap) < 1e-3}] [dict get $figures gap_pair]
    } [list 1 $pair]
}

# Mean width of 312.5 ps less a mean gap of 39.5 ps over a period of 2500 ps
check  clock_width_mean {
    close_to [dict get [clock_phases [clock_eight $clock_gaps]] width_pct] [expr {(312.5 - 39.5) / 25}] 1e-9
} 1

# Alternate pulses of 270 ps and 395 ps on one phase against 305 ps and
# 320 ps on the others, 12 of each on every phase
foreach phase {2 6} {
    check clock_width_spread_$phase {
        set widths [dict create $phase {270 395}]
        foreach other {0 1 2 3 4 5 6 7} {
            if {$other != $phase} {
                dict set widths $other {305 320}
            }
        }
        set figures [clock_phases [clock_eight $clock_gaps $widths]]
        list [close_to [dict get $figures width_spread_pct] [expr {125 / 332.5 * 100}] 1e-9] \
            [dict get $figures spread_phase]
    } [list 1 $phase]
}
check  clock_width_equal {
    set figures [clock_phases [clock_eight [lrepeat 8 12.5]]]
    list [expr {[dict get $figures width_spread_pct] < 1e-9}] [close_to [dict get $figures width_pct] 12]
} {1 1}

# Ramps of 50 ps that begin on a sample, 30 ps from 20 % to 80 %, and one
# phase with ramps of 100 ps, 60 ps, centred on a sample
check  clock_edge {
    set trains {}
    foreach phase {0 1 2 3 4 5 6 7} {
        set start [expr {$phase == 5 ? 2.5e-9 : 1.025e-9 + $phase * 300e-12}]
        lappend trains [clock_train $start 250e-12 $clock_period 24]
    }
    set figures [clock_phases $trains {50e-12 50e-12 50e-12 50e-12 50e-12 100e-12 50e-12 50e-12}]
    list [close_to [dict get $figures edge_ps] 60 1e-6] [close_to [dict get $figures edge_mean_ps] 33.75 1e-6]
} {1 1}
check  clock_edge_single {
    set pulses [clock_train 1.025e-9 250e-12 $clock_period 24]
    set values [clock_trapezoids $clock_times $pulses 50e-12]
    set spans  [clock::spans [clock::crossings $clock_times $values 0.24 rise 0 $clock_to] \
        [clock::crossings $clock_times $values 0.96 rise 0 $clock_to]]
    lmap span $spans {close_to $span 30e-12 1e-6}
} [lrepeat 24 1]

# A runt that turns back below 80 % gives no edge
check  clock_spans_runt {clock::spans {0 1 5} {2 6}} {1 1}

check  clock_phases_three_pulses {
    set trains [clock_eight $clock_gaps]
    lset trains 3 [lrange [lindex $trains 3] 0 2]
    clock_phases $trains
} {fo_mhz 0 gap_ps -1000 gap_pair 0 width_pct 0 width_spread_pct 0 spread_phase 0 edge_ps 0 edge_mean_ps 0 in_order 0}
fails  clock_phases_column {
    clock::phases [dict create time {0 1}] $clock_names 1.2 0 1
} {NONE} {clock: no column v(xdut.g0) in the wave*}

# ------------------------------------------------------------------------------
# Supply, tuning and the next control
# ------------------------------------------------------------------------------

set clock_ramp [clock_grid 0 10e-9]
set clock_rise [lmap t $clock_ramp {expr {$t / 10e-9}}]
check  clock_average_ramp    {close_to [clock::average $clock_ramp $clock_rise 2.51e-9 7.33e-9] 0.492} 1
check  clock_average_segment {close_to [clock::average $clock_ramp $clock_rise 1.01e-9 1.02e-9] 0.1015} 1
check  clock_average_ends    {close_to [clock::average $clock_ramp $clock_rise 0 10e-9] 0.5} 1
check  clock_average_sine {
    close_to [clock::average $clock_long [clock_sine $clock_long 400e6] 10e-9 20e-9] 0.6 1e-12
} 1
fails  clock_average_before {clock::average $clock_ramp $clock_rise -1e-12 5e-9} {NONE} {clock: average from * is outside the samples*}
fails  clock_average_after  {clock::average $clock_ramp $clock_rise 5e-9 10.1e-9} {NONE} {clock: average from * is outside the samples*}
fails  clock_average_empty  {clock::average $clock_ramp $clock_rise 5e-9 5e-9} {NONE} {clock: average from 5e-9 s to 5e-9 s}

check  clock_shift_plus    {close_to [clock::shift_pct 400 402 399] 0.5} 1
check  clock_shift_minus   {close_to [clock::shift_pct 400 401 397] 0.75} 1
check  clock_shift_stopped {clock::shift_pct 0 0 0} 100

set clock_sweep {{0.1 220 1} {0.2 255 1} {0.3 292 1} {0.4 331 1} {0.5 370 1}
    {0.6 410 1} {0.7 449 1} {0.8 490 1} {0.9 531 1} {1.0 580 1}}

# (580 - 220) MHz over 0.9 V
check  clock_tuning_good {
    set result [clock::tuning $clock_sweep]
    list [dict get $result fo_low_mhz] [dict get $result fo_high_mhz] [dict get $result monotonic] \
        [close_to [dict get $result kvco_mhz_per_v] 400]
} {220 580 1 1}
check  clock_tuning_flat {
    dict get [clock::tuning [lreplace $clock_sweep 4 4 {0.5 331 1}]] monotonic
} 0
check  clock_tuning_order {
    dict get [clock::tuning [lreplace $clock_sweep 6 6 {0.7 449 0}]] monotonic
} 0
check  clock_tuning_stopped {
    set result [clock::tuning [lreplace $clock_sweep 0 0 {0.1 0 1}]]
    list [dict get $result monotonic] [close_to [dict get $result kvco_mhz_per_v] [expr {580 / 0.9}]]
} {0 1}
fails  clock_tuning_one  {clock::tuning {{0.1 220 1}}} {NONE} {clock: 1 tuning steps, not at least 2}
fails  clock_tuning_back {clock::tuning {{0.2 220 1} {0.1 250 1}}} {NONE} {clock: VCTRL 0.1 V does not follow 0.2 V}

# ------------------------------------------------------------------------------
# Reading the run files
# ------------------------------------------------------------------------------

# g0 falls and g1 rises through half supply at 275 ps in the ngspice excerpt
check  clock_wave_ngspice {
    set wave [clock::read_wave [file join $clock_cases head.dat]]
    set time [clock::column $wave time]
    list [dict keys $wave] [llength $time] \
        [close_to [clock::crossings $time [clock::column $wave v(xdut.g0)] 0.6 fall 0 1] 275e-12] \
        [close_to [clock::crossings $time [clock::column $wave v(xdut.g1)] 0.6 rise 0 1] 275e-12]
} [list [concat time $clock_names] 8 1 1]
check  clock_wave_phases {
    set wave [clock_wave $clock_times [clock_eight $clock_gaps]]
    set read [clock::read_wave [clock_write phases.dat [clock_wave_text $wave]]]
    set figures [clock::phases $read $clock_names $clock_vdd 0 $clock_to]
    list [close_to [dict get $figures gap_ps] 30 1e-6] [dict get $figures gap_pair] [dict get $figures in_order]
} {1 2 1}
fails  clock_wave_column {clock::column [dict create time {0 1}] v(xdut.g9)} {NONE} {clock: no column v(xdut.g9) in the wave, which has time}

set clock_rows [split [string trimright [clock_wave_text [dict create \
    time {1e-9 1.05e-9 1.1e-9} v(xdut.g0) {0 0.6 1.2} v(xdut.g1) {1.2 1.2 1.2}]]] \n]
set clock_body [join [lrange $clock_rows 1 end] \n]
foreach {name text pattern} [list \
    empty      ""                                              {clock: empty wave file wave.dat} \
    blank      "  \n\n"                                        {clock: empty wave file wave.dat} \
    header     "[lindex $clock_rows 0]\n"                      {clock: no samples in wave.dat} \
    one        "[join [lrange $clock_rows 0 1] \n]\n"          {clock: one sample in wave.dat, a wave needs 2} \
    names      "v(xdut.g0) time v(xdut.g1)\n$clock_body\n"     {clock: header of wave.dat begins with 'v(xdut.g0)', not 'time'} \
    repeated   "time v(xdut.g0) v(xdut.g0)\n$clock_body\n"     {clock: repeated column v(xdut.g0) in wave.dat} \
    short      [string range [join $clock_rows \n] 0 end-20]   {clock: 2 fields at wave.dat:4, not 3} \
    fields     "[join $clock_rows \n] 1.0\n"                   {clock: 4 fields at wave.dat:4, not 3} \
    garbled    [string map {6.000 6.0x0} [join $clock_rows \n]] {clock: '6.0x0*' at wave.dat:3 is not a number} \
    nan        [string map {6.000000000000e-01 nan} [join $clock_rows \n]] {clock: 'nan' at wave.dat:3 is not a number} \
    inf        [string map {6.000000000000e-01 -inf} [join $clock_rows \n]] {clock: '-inf' at wave.dat:3 is not a number} \
    hex        [string map {6.000000000000e-01 0x1p-1} [join $clock_rows \n]] {clock: '0x1p-1' at wave.dat:3 is not a number} \
    decreasing [string map {1.100000 0.900000} [join $clock_rows \n]] {clock: time 0.9*at wave.dat:4 does not follow 1.05*} \
    equal      [string map {1.100000 1.050000} [join $clock_rows \n]] {clock: time 1.05*at wave.dat:4 does not follow 1.05*} \
] {
    fails clock_wave_$name [list clock::read_wave [clock_write wave_$name/wave.dat $text]] {NONE} $pattern
}
fails  clock_wave_missing {clock::read_wave [file join $clock_dir none.dat]} {NONE} {clock: no wave file *none.dat}

set clock_plan "fo_mhz 400\nvctrl 0.1 0.2 0.3\n\nramp_ns 20\n"
check  clock_plan_read {
    clock::read_plan [clock_write plan_read/clock.plan $clock_plan] {fo_mhz vctrl} {ramp_ns stop_ns}
} {fo_mhz 400 vctrl {0.1 0.2 0.3} ramp_ns 20}
foreach {name from to pattern} {
    missing  {}           {}             {clock: no plan file *clock.plan}
    empty    {*}          {}             {clock: empty plan file clock.plan}
    unknown  ramp_ns      settle_ns      {clock: unknown key settle_ns at clock.plan:4}
    repeated "ramp_ns 20" "fo_mhz 300"   {clock: repeated fo_mhz at clock.plan:4}
    required "fo_mhz 400" "stop_ns 1220" {clock: no fo_mhz in clock.plan}
    garbled  "0.2 0.3"    "0.2 O.3"      {clock: vctrl at clock.plan:2 'O.3' is not a number}
    nan      "fo_mhz 400" "fo_mhz NaN"   {clock: fo_mhz at clock.plan:1 'NaN' is not a number}
    short    "ramp_ns 20" "ramp_ns"      {clock: no value for ramp_ns at clock.plan:4}
} {
    fails clock_plan_$name {
        if {$from eq "*"} {
            set text ""
        } else {
            set text [string map [list $from $to] $clock_plan]
        }
        set path [clock_write plan_$name/clock.plan $text]
        if {$from eq {}} {
            file delete $path
        }
        clock::read_plan $path {fo_mhz vctrl} {ramp_ns stop_ns}
    } {NONE} $pattern
}

# ==============================================================================
# Early stop of the start-up runs
# ==============================================================================

# ------------------------------------------------------------------------------
# Settle match at its limit
# ------------------------------------------------------------------------------

# Rises at whole numbers of a time unit of 0.1 ps, each between samples one
# unit either side, so that every crossing is found exactly. The ring holds
# the early period up to 3e6 units and the late one after, and the windows
# of 1e6 units, 3e6 apart, end at 6e6.
proc clock_exact_settle {early late} {
    set time   {}
    set values {}
    set rise 1000
    while {$rise < 6.1e6} {
        set period [expr {$rise < 3e6 ? $early : $late}]
        lappend time [expr {$rise - 1}] [expr {$rise + 1}] \
            [expr {$rise + $period / 2 - 1}] [expr {$rise + $period / 2 + 1}]
        lappend values -1 1 1 -1
        set rise [expr {$rise + $period}]
    }
    dict get [clock::settle $time $values 0 0 6e6 1e6 3e6] settled
}

check  clock_stop_match_early_long      {clock_exact_settle 25025 25000} 1
check  clock_stop_match_early_long_past {clock_exact_settle 25026 25000} 0
check  clock_stop_match_late_long       {clock_exact_settle 24975 25000} 1
check  clock_stop_match_late_long_past  {clock_exact_settle 24974 25000} 0

# ------------------------------------------------------------------------------
# Irregular waveforms
# ------------------------------------------------------------------------------

# Time of the sample nearest to a time in ps
proc clock_at {ps} {
    global clock_step
    expr {round($ps / 50.0) * $clock_step}
}

# Pulses from base to top, each given as {up down} or {up down top}, the
# times at which its rising and falling ramps begin. The ramps last rise and
# fall. Where they begin on a sample and last whole samples, every crossing
# lies on a straight segment and is exact.
proc clock_shaped {times pulses rise fall {top 1.2} {base 0.0}} {
    set values {}
    set index 0
    set count [llength $pulses]
    foreach t $times {
        while {$index < $count && $t >= [lindex $pulses $index 1] + $fall} {
            incr index
        }
        if {$index == $count} {
            lappend values $base
            continue
        }
        lassign [lindex $pulses $index] up down peak
        if {$peak eq {}} {
            set peak $top
        }
        set level [expr {max(0.0, min(1.0, ($t - $up) / $rise, ($down + $fall - $t) / $fall))}]
        lappend values [expr {$base + ($peak - $base) * $level}]
    }
    return $values
}

# Pulses of width ps from first ps up to stop ps, the periods in ps taken
# from periods in turn
proc clock_uneven {first stop width periods} {
    set pulses {}
    set index 0
    set up $first
    while {$up < $stop} {
        lappend pulses [list [clock_at $up] [clock_at [expr {$up + $width}]]]
        set up [expr {$up + [lindex $periods [expr {$index % [llength $periods]}]]}]
        incr index
    }
    return $pulses
}

# ------------------------------------------------------------------------------
# Frequency limits
# ------------------------------------------------------------------------------

# Periods of 2.35 ns to 2.65 ns in turn, none of them the mean, rising ramps
# of 100 ps and falling ramps of 250 ps, so that 0.625 V, midway, is crossed
# 50 ps into each rise
set clock_uneven_pulses [clock_uneven 1000 100000 1100 {2400 2650 2550 2350 2600}]
set clock_uneven_rises  {}
foreach pulse $clock_uneven_pulses {
    set t [expr {[lindex $pulse 0] + 50e-12}]
    if {$t >= 5e-9 && $t <= 95e-9} {
        lappend clock_uneven_rises $t
    }
}
proc clock_uneven_fo {count} {
    global clock_uneven_rises
    expr {($count - 1) / ([lindex $clock_uneven_rises $count-1] - [lindex $clock_uneven_rises 0])}
}
set clock_uneven_count [llength $clock_uneven_rises]
set clock_uneven_full  [clock_shaped $clock_long $clock_uneven_pulses 100e-12 250e-12 1.25]

check  clock_frequency_uneven {
    within [clock::frequency $clock_long $clock_uneven_full 0.625 5e-9 95e-9] \
        [clock_uneven_fo $clock_uneven_count] 1e-9
} 1

# A swing of exactly a tenth of the level, 62.5 mV about 0.625 V, counts as
# running, and 10 uV less as stopped
check  clock_frequency_swing_at {
    set values [clock_shaped $clock_long $clock_uneven_pulses 100e-12 250e-12 0.65625 0.59375]
    within [clock::frequency $clock_long $values 0.625 5e-9 95e-9] [clock_uneven_fo $clock_uneven_count] 1e-9
} 1
check  clock_frequency_swing_under {
    set values [clock_shaped $clock_long $clock_uneven_pulses 100e-12 250e-12 0.65624 0.59375]
    list [llength [clock::crossings $clock_long $values 0.625 rise 5e-9 95e-9]] \
        [clock::frequency $clock_long $values 0.625 5e-9 95e-9]
} [list $clock_uneven_count 0]

# Periods asked for against the rises in the window, which hold one period
# fewer
check  clock_frequency_least_at {
    within [clock::frequency $clock_long $clock_uneven_full 0.625 5e-9 95e-9 [expr {$clock_uneven_count - 1}]] \
        [clock_uneven_fo $clock_uneven_count] 1e-9
} 1
check  clock_frequency_least_over {
    clock::frequency $clock_long $clock_uneven_full 0.625 5e-9 95e-9 $clock_uneven_count
} 0

# 20 periods by default, with the window closing 1 ps after or before the
# 21st rise
check  clock_frequency_default_at {
    set to [expr {[lindex $clock_uneven_rises 20] + 1e-12}]
    within [clock::frequency $clock_long $clock_uneven_full 0.625 5e-9 $to] [clock_uneven_fo 21] 1e-9
} 1
check  clock_frequency_default_under {
    set to [expr {[lindex $clock_uneven_rises 20] - 1e-12}]
    clock::frequency $clock_long $clock_uneven_full 0.625 5e-9 $to
} 0
check  clock_frequency_one_period {
    set to [expr {[lindex $clock_uneven_rises 1] + 1e-12}]
    within [clock::frequency $clock_long $clock_uneven_full 0.625 5e-9 $to 1] [clock_uneven_fo 2] 1e-9
} 1
fails  clock_frequency_no_periods {
    clock::frequency $clock_long $clock_uneven_full 0.625 5e-9 95e-9 0
} {NONE} {clock: frequency over 0 periods}

# ------------------------------------------------------------------------------
# Pulses in the window
# ------------------------------------------------------------------------------

proc clock_phases_window {trains from to} {
    global clock_times clock_names clock_vdd
    clock::phases [clock_wave $clock_times $trains] $clock_names $clock_vdd $from $to
}

set clock_failing {fo_mhz 0 gap_ps -1000 gap_pair 0 width_pct 0 width_spread_pct 0 spread_phase 0 edge_ps 0 edge_mean_ps 0 in_order 0}

# The window opens at 2 ns, inside the first pulse of phase 3 (1.94 ns to
# 2.21 ns), or closes at 59.5 ns, inside its 24th (59.44 ns to 59.71 ns).
# Phase 3 keeps some of its pulses, so that it has 4 or 3 whole ones in the
# window and one more rise or fall.
foreach {name first last from to whole} {
    open_4   0  4 2e-9 {}     4
    open_3   0  3 2e-9 {}     3
    close_4 19 23 0    59.5e-9 4
    close_3 20 23 0    59.5e-9 3
} {
    check clock_pulses_$name {
        set trains [clock_eight $clock_gaps]
        lset trains 3 [lrange [lindex $trains 3] $first $last]
        set stop [expr {$to eq {} ? $clock_to : $to}]
        set figures [clock_phases_window $trains $from $stop]
        if {$whole < $clock::least_pulses} {
            expr {$figures eq $clock_failing}
        } else {
            list [within [dict get $figures fo_mhz] 400 1e-9] [expr {[dict get $figures gap_ps] > 0}]
        }
    } [expr {$whole < 4 ? 1 : {1 1}}]
}

set clock_regular [clock_wave $clock_times [clock_eight $clock_gaps]]
foreach {name vdd} {zero 0 negative -1.2 nan NaN garbled 1.2V} {
    fails clock_phases_supply_$name [list clock::phases $clock_regular $clock_names $vdd 0 $clock_to] \
        {NONE} "clock: supply of $vdd V"
}

# ------------------------------------------------------------------------------
# Gaps and widths, unequal in both orders
# ------------------------------------------------------------------------------

# Pulses of phase 3 of 280 ps, 270 ps and 294.5 ps in turn leave gaps of
# 32.5 ps, 42.5 ps and 18 ps to phase 4, with the least last or first. The
# window opens inside the first pulse of phase 3.
foreach {name widths} {least_last {280 270 294.5} least_first {294.5 270 280}} {
    check clock_gap_$name {
        set figures [clock_phases_window [clock_eight $clock_gaps [dict create 3 $widths]] 2e-9 $clock_to]
        list [expr {abs([dict get $figures gap_ps] - 18) < 1e-3}] [dict get $figures gap_pair]
    } {1 3}
}

# The least gap lies across an end of the window. Phase 7 keeps a gap of
# 12.5 ps to phase 0 only on its 21st pulse, which falls at 53.4875 ns, and
# the window closes at 53.495 ns, before phase 0 rises at 53.5 ns. Phase 0
# overlaps phase 1 by 20 ps only on its first pulse, and the window opens
# at 1.32 ns, after phase 1 has risen at 1.3125 ns.
foreach {name phase widths from to pair gap} [list \
    closing 7 [concat [lrepeat 20 270] 300 [lrepeat 3 270]] 0       53.495e-9 7 12.5 \
    opening 0 [concat 332.5 [lrepeat 23 270]]               1.32e-9 $clock_to 0 -20 \
] {
    check clock_gap_$name {
        set figures [clock_phases_window [clock_eight $clock_gaps [dict create $phase $widths]] $from $to]
        list [expr {abs([dict get $figures gap_ps] - $gap) < 1e-3}] [dict get $figures gap_pair]
    } [list 1 $pair]
}

# The window opens at 2 ns, inside the first pulse of phase 3, after the
# first pulses of phases 0 to 2 and before those of phases 4 to 7
check  clock_width_window {
    set sum 0.0
    foreach gap $clock_gaps count {23 23 23 23 24 24 24 24} {
        set sum [expr {$sum + $count * (312.5 - $gap)}]
    }
    set figures [clock_phases_window [clock_eight $clock_gaps] 2e-9 $clock_to]
    close_to [dict get $figures width_pct] [expr {$sum / 188 / 25}] 1e-9
} 1

# Phases 1 and 5 alternate 300 ps with 320 ps and 290 ps with 335 ps, the
# longer pulse first or second. Phase 1 loses its first pulse to the window,
# so its spread of 45 ps is taken against a mean of 12 long and 11 short
# pulses, and phase 5 keeps all 24.
foreach {name one five phase mean} [list     later   {300 320} {335 290} 5 312.5     earlier {290 335} {320 300} 1 [expr {(12 * 335 + 11 * 290) / 23.0}] ] {
    check clock_width_spread_$name {
        set figures [clock_phases_window [clock_eight $clock_gaps [dict create 1 $one 5 $five]] 2e-9 $clock_to]
        list [close_to [dict get $figures width_spread_pct] [expr {45 / $mean * 100}] 1e-9] \
            [dict get $figures spread_phase]
    } [list 1 $phase]
}

# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

# Pulses of one phase, 24 periods of 2.5 ns from 1 ns with the phases 300 ps
# apart, the falling ramp beginning 250 ps after the rising one
proc clock_ramp_pulses {phase} {
    set pulses {}
    for {set index 0} {$index < 24} {incr index} {
        set up [expr {1000 + 2500 * $index + 300 * $phase}]
        lappend pulses [list [clock_at $up] [clock_at [expr {$up + 250}]]]
    }
    return $pulses
}

# Wave of eight phases with a rise, fall, top and base for each, and the
# pulses of one phase given as {phase pulses}
proc clock_ramped {rises falls tops {bases {}} {pulses {}}} {
    global clock_times clock_names
    if {$bases eq {}} {
        set bases [lrepeat 8 0.0]
    }
    set wave [dict create time $clock_times]
    foreach name $clock_names phase {0 1 2 3 4 5 6 7} rise $rises fall $falls top $tops base $bases {
        set train [clock_ramp_pulses $phase]
        if {[dict exists $pulses $phase]} {
            set train [dict get $pulses $phase]
        }
        dict set wave $name [clock_shaped $clock_times $train [expr {$rise * 1e-12}] \
            [expr {$fall * 1e-12}] $top $base]
    }
    return $wave
}

proc clock_ramped_phases {args} {
    global clock_names clock_vdd clock_to
    clock::phases [clock_ramped {*}$args] $clock_names $clock_vdd 0 $clock_to
}

# 20 % to 80 % of 1.2 V on a ramp of length from 0 to top
proc clock_edge_of {length top} {
    expr {0.72 / $top * $length}
}

# Tops short of the supply on phases 1, 3 and 6. Phase 6 has the slowest
# edge, falling in one case and rising in the other, and phase 2 the next.
set clock_tops {1.2 1.15 1.2 1.1 1.2 1.2 1.15 1.2}
foreach {name rises falls} {
    falling {50 50 150 50 50 50  50 50} {50 50  50 50 50 50 250 50}
    rising  {50 50  50 50 50 50 250 50} {50 50 150 50 50 50  50 50}
} {
    check clock_edge_$name {
        set figures [clock_ramped_phases $rises $falls $clock_tops]
        set sum 0.0
        foreach rise $rises fall $falls top $clock_tops {
            set sum [expr {$sum + [clock_edge_of $rise $top] + [clock_edge_of $fall $top]}]
        }
        list [close_to [dict get $figures edge_ps] [clock_edge_of 250 1.15] 1e-6] \
            [close_to [dict get $figures edge_mean_ps] [expr {$sum / 16}] 1e-6] \
            [dict get $figures in_order]
    } {1 1 1}
}

# ------------------------------------------------------------------------------
# Phases short of the rails
# ------------------------------------------------------------------------------

set clock_fast  [lrepeat 8 50]
set clock_rails [lrepeat 8 1.2]

# Mean of real edges of 30 ps and edges counted as a period of 2.5 ns
proc clock_edge_mean {real counted} {
    expr {(30.0 * $real + 2500.0 * $counted) / ($real + $counted)}
}

# Every phase tops out at 0.9 V, under 80 % of the supply
check  clock_short_all {
    set figures [clock_ramped_phases $clock_fast $clock_fast [lrepeat 8 0.9]]
    list [close_to [dict get $figures edge_ps] 2500 1e-9] [close_to [dict get $figures edge_mean_ps] 2500 1e-9] \
        [within [dict get $figures fo_mhz] 400 1e-9] [dict get $figures in_order]
} {1 1 1 1}

# Phase 4 tops out at 0.95 V. It crosses half supply 31.6 ps into its rise
# and 18.4 ps into its fall, so its gaps grow to 56.6 ps and the others stay
# at 50 ps.
check  clock_short_phase {
    set figures [clock_ramped_phases $clock_fast $clock_fast [lreplace $clock_rails 4 4 0.95]]
    set width [expr {(7 * 250 + 250 + 50 * (1 - 2 * 0.6 / 0.95)) / 8}]
    list [close_to [dict get $figures edge_ps] 2500 1e-9] \
        [close_to [dict get $figures edge_mean_ps] [clock_edge_mean 336 48] 1e-9] \
        [close_to [dict get $figures gap_ps] 50 1e-6] [dict get $figures gap_pair] \
        [close_to [dict get $figures width_pct] [expr {$width / 25}] 1e-6] \
        [within [dict get $figures fo_mhz] 400 1e-9] [dict get $figures in_order]
} {1 1 1 0 1 1 1}

# One pulse of phase 4 tops out just under 80 % or exactly on it, where its
# edges take 37.5 ps
foreach {name top edge mean} [list \
    under [expr {0.8 * $clock_vdd - 1e-6}] 2500 [clock_edge_mean 382 2] \
    at    [expr {0.8 * $clock_vdd}]        37.5 [expr {(382 * 30 + 2 * 37.5) / 384}] \
] {
    check clock_short_pulse_$name {
        set pulses [clock_ramp_pulses 4]
        lset pulses 10 2 $top
        set figures [clock_ramped_phases $clock_fast $clock_fast $clock_rails {} [dict create 4 $pulses]]
        list [close_to [dict get $figures edge_ps] $edge 1e-6] [close_to [dict get $figures edge_mean_ps] $mean 1e-6]
    } {1 1}
}

# Phase 4 never falls under 0.25 V, or exactly to 20 % of the supply, so
# each of its 23 troughs between whole pulses misses two edges. Just under
# 20 % its edges run from the base to 80 %.
foreach {name base edge mean} [list \
    over  0.25                             2500 [clock_edge_mean 336 46] \
    at    [expr {0.2 * $clock_vdd}]        2500 [clock_edge_mean 336 46] \
    under [expr {0.2 * $clock_vdd - 1e-6}] {}   {} \
] {
    check clock_short_trough_$name {
        set figures [clock_ramped_phases $clock_fast $clock_fast $clock_rails [lreplace [lrepeat 8 0.0] 4 4 $base]]
        if {$edge eq {}} {
            set edge [expr {0.72 / (1.2 - $base) * 50}]
            set mean [expr {(336 * 30 + 48 * $edge) / 384}]
        }
        list [close_to [dict get $figures edge_ps] $edge 1e-6] [close_to [dict get $figures edge_mean_ps] $mean 1e-6] \
            [dict get $figures in_order]
    } {1 1 1}
}

# ------------------------------------------------------------------------------
# Tuning steps and plans
# ------------------------------------------------------------------------------

fails  clock_tuning_equal   {clock::tuning {{0.1 220 1} {0.2 250 1} {0.2 260 1}}} {NONE} {clock: VCTRL 0.2 V does not follow 0.2 V}
fails  clock_tuning_short   {clock::tuning {{0.1 220 1} {0.2 250}}} {NONE} {clock: tuning step '0.2 250' is not vctrl, fo_mhz and in_order}
fails  clock_tuning_first   {clock::tuning {{0.1 220} {0.2 250 1}}} {NONE} {clock: tuning step '0.1 220' is not vctrl, fo_mhz and in_order}
fails  clock_tuning_long    {clock::tuning {{0.1 220 1} {0.2 250 1 1}}} {NONE} {clock: tuning step '0.2 250 1 1' is not vctrl, fo_mhz and in_order}
fails  clock_tuning_empty   {clock::tuning {{0.1 220 1} {}}} {NONE} {clock: tuning step '' is not vctrl, fo_mhz and in_order}
fails  clock_tuning_garbled {clock::tuning {{0.1 220 1} {0.2 25O 1}}} {NONE} {clock: tuning step '0.2 25O 1' holds '25O', not a number}
check  clock_tuning_first_order {
    dict get [clock::tuning [lreplace $clock_sweep 0 0 {0.1 220 0}]] monotonic
} 0
check  clock_tuning_two {
    set result [clock::tuning {{0.1 220 1} {0.3 300 1}}]
    list [dict get $result monotonic] [close_to [dict get $result kvco_mhz_per_v] 400]
} {1 1}

# A key given twice fails even with the same value
foreach {name line number} {optional "ramp_ns 20" 5 required "fo_mhz 400" 5} {
    fails clock_plan_twice_$name \
        [list clock::read_plan [clock_write plan_twice_$name/clock.plan "$clock_plan$line\n"] {fo_mhz vctrl} {ramp_ns stop_ns}] \
        {NONE} "clock: repeated [lindex $line 0] at clock.plan:$number"
}
