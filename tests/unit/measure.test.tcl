# ==============================================================================
# measure.test.tcl   tone measurement against synthetic runs
# ==============================================================================

source [file join $root measure tones.tcl]

set measure_dir   [file join $root build tests measure]
set measure_cases [file join $root tests cases measure]
file delete -force $measure_dir
file mkdir $measure_dir

# Window of the deck at 400 MHz
set measure_fo   400e6
set measure_t0   [expr {160 / $measure_fo}]
set measure_span [expr {160 / $measure_fo}]
set measure_t1   [expr {$measure_t0 + $measure_span}]
set measure_pi   [expr {acos(-1)}]

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

# Steps of 50 ps with a run of short ones, like the simulator's, from lead
# after the start of the window to its end
proc measure_grid {lead {end {}}} {
    global measure_t0 measure_t1
    if {$end eq {}} {
        set end $measure_t1
    }
    set times {}
    set t [expr {$measure_t0 + $lead}]
    set index 0
    while {$t < $end - 1e-12} {
        lappend times $t
        set t [expr {$t + [lindex {50 50 50 50 50 50 50 12 5 33} [expr {$index % 10}]] * 1e-12}]
        incr index
    }
    lappend times $end
    return $times
}

# Sum of cosines, each {freq amplitude phase}, on a level
proc measure_signal {times level tones} {
    global measure_pi
    set values {}
    foreach t $times {
        set v $level
        foreach tone $tones {
            lassign $tone f a p
            set v [expr {$v + $a * cos(2 * $measure_pi * $f * $t + $p)}]
        }
        lappend values $v
    }
    return $values
}

# Known bandpass applied to every tone
proc measure_filter {tones h0 fc q} {
    set out {}
    foreach tone $tones {
        lassign $tone f a p
        set detune [expr {$q * ($f / $fc - $fc / $f)}]
        lappend out [list $f [expr {$a * $h0 / sqrt(1 + $detune * $detune)}] \
            [expr {$p - atan($detune)}]]
    }
    return $out
}

proc measure_write {name text} {
    global measure_dir
    set path [file join $measure_dir $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc measure_wave_text {times vin vout} {
    set text " time                v(vin)              v(vout)            \n"
    foreach t $times a $vin b $vout {
        append text [format " %.12e  %.12e  %.12e \n" $t $a $b]
    }
    return $text
}

proc measure_tone {offset amplitude phase} {
    global measure_fo measure_span
    list [expr {$measure_fo + $offset / $measure_span}] $amplitude $phase
}

proc measure_db {pair reference} {
    expr {20 * log10([tones::magnitude $pair] / $reference)}
}

set measure_short "fo_mhz 400\ncycles 160\nsettle 160\ntones 1 -2 3 -4\nfar 20 -19\n"
set measure_plan  [tones::read_plan [measure_write short.plan $measure_short]]
set measure_times [measure_grid 6e-12]

# ------------------------------------------------------------------------------
# Single-bin transform
# ------------------------------------------------------------------------------

check  measure_bin_sine {
    set times [measure_grid -20e-12]
    set tone  [measure_tone 3 0.01 0.7]
    set pair  [tones::bin $times [measure_signal $times 0.3 [list $tone]] [lindex $tone 0] $measure_t0 $measure_span]
    lassign $pair re im
    list [expr {abs([measure_db $pair 0.01]) < 0.1}] [expr {abs(atan2($im, $re) - 0.7) < 0.01}]
} {1 1}
check  measure_bin_sine_phase {
    set tone [measure_tone -2 0.01 [expr {-$measure_pi / 2}]]
    lassign [tones::bin $measure_times [measure_signal $measure_times 0 [list $tone]] [lindex $tone 0] $measure_t0 $measure_span] re im
    list [expr {abs($re) < 1e-4}] [within $im -0.01 0.01]
} {1 1}
check  measure_bin_tones {
    set tones {}
    foreach offset {1 -2 3 -4 20 -19} amplitude {0.01 0.005 0.002 0.001 0.0007 0.0003} {
        lappend tones [measure_tone $offset $amplitude [expr {$offset * 0.4}]]
    }
    set values [measure_signal $measure_times 0.3 $tones]
    set result {}
    foreach tone $tones {
        lassign $tone f a
        lappend result [expr {abs([measure_db [tones::bin $measure_times $values $f $measure_t0 $measure_span] $a]) < 0.1}]
    }
    set result
} {1 1 1 1 1 1}

# ------------------------------------------------------------------------------
# Limits of the window and input
# ------------------------------------------------------------------------------

set measure_sine [list [measure_tone 1 0.01 0]]
check  measure_end_exact {
    set times [measure_grid 0]
    expr {[tones::magnitude [tones::bin $times [measure_signal $times 0 $measure_sine] [lindex $measure_sine 0 0] $measure_t0 $measure_span]] > 0.0099}
} 1
fails  measure_end_one_step_short {
    set times [measure_grid 0 [expr {$measure_t1 - 50e-12}]]
    tones::bin $times [measure_signal $times 0 $measure_sine] [lindex $measure_sine 0 0] $measure_t0 $measure_span
} {NONE} {*samples end at 7.9995*before the window ends*}

# End of the samples 0.3 ps and 0.5 ps short of the window, either side of
# its allowance of 0.4 ps
check  measure_end_inside_allowance {
    set times [measure_grid 0 [expr {$measure_t1 - 0.3e-12}]]
    expr {[tones::magnitude [tones::bin $times [measure_signal $times 0 $measure_sine] [lindex $measure_sine 0 0] $measure_t0 $measure_span]] > 0.0099}
} 1
fails  measure_end_past_allowance {
    set times [measure_grid 0 [expr {$measure_t1 - 0.5e-12}]]
    tones::bin $times [measure_signal $times 0 $measure_sine] [lindex $measure_sine 0 0] $measure_t0 $measure_span
} {NONE} {*samples end at*before the window ends*}

# Start of the samples 39 ps and 41 ps late, either side of its allowance
# of 40 ps
check  measure_start_inside_allowance {
    set times [measure_grid 39e-12]
    expr {[tones::magnitude [tones::bin $times [measure_signal $times 0 $measure_sine] [lindex $measure_sine 0 0] $measure_t0 $measure_span]] > 0.0099}
} 1
fails  measure_start_past_allowance {
    set times [measure_grid 41e-12]
    tones::bin $times [measure_signal $times 0 $measure_sine] [lindex $measure_sine 0 0] $measure_t0 $measure_span
} {NONE} {*samples start at*after the window*}
fails  measure_start_one_step_late {
    set times [measure_grid 50e-12]
    tones::bin $times [measure_signal $times 0 $measure_sine] [lindex $measure_sine 0 0] $measure_t0 $measure_span
} {NONE} {*samples start at*after the window*}
fails  measure_span_zero {tones::bin {0 1} {0 0} 1 0 0} {NONE} {*window of 0 s*}
fails  measure_cycles_zero {
    tones::read_plan [measure_write zero.plan [string map {"cycles 160" "cycles 0"} $measure_short]]
} {NONE} {*window of 0 cycles*}
fails  measure_no_input {
    set vin [measure_signal $measure_times 0.3 [list [measure_tone 1 1e-7 0]]]
    tones::gains [dict replace $measure_plan tones 1 far {}] [dict create time $measure_times vin $vin vout $vin]
} {NONE} {*V at vin for the tone at 1 bins*}

# ------------------------------------------------------------------------------
# Fit and rejection
# ------------------------------------------------------------------------------

# Complex gains of shape, a lambda of f that returns {re im}
proc measure_points {offsets shape} {
    global measure_fo
    set freqs {}
    set gains {}
    foreach offset $offsets {
        set f [expr {$measure_fo + $offset * 2.5e6}]
        lappend freqs $f
        lappend gains [apply [list f $shape] $f]
    }
    list $freqs $gains
}

# h / (1 + j x) as {re im}
proc measure_pole {h x} {
    list [expr {$h / (1 + $x * $x)}] [expr {-$h * $x / (1 + $x * $x)}]
}

# Q, peak and centre of a fit within 2%, 2% and 0.1%
proc measure_fit_agrees {freqs gains q h0 fc} {
    set fit [tones::fit $freqs $gains]
    list [within [dict get $fit q] $q 0.02] [within [dict get $fit h0] $h0 0.02] \
        [within [dict get $fit fc] $fc 0.001]
}

# Gains rippled by 0.3 % in turn
check  measure_fit_bandpass {
    lassign [measure_points {1 -2 3 -4 6 -7} {
        measure_pole 0.8 [expr {60 * ($f / 399e6 - 399e6 / $f)}]
    }] freqs gains
    set gains [lmap gain $gains sign {1 -1 1 -1 1 -1} {lmap part $gain {expr {$part * (1 + 0.003 * $sign)}}}]
    measure_fit_agrees $freqs $gains 60 0.8 399e6
} {1 1 1}

# Q of 60 at 401 MHz is a bandwidth of 6.683 MHz
check  measure_fit_lorentzian {
    lassign [measure_points {1 -2 3 -4} {
        measure_pole 1 [expr {2 * ($f - 401e6) / (401e6 / 60)}]
    }] freqs gains
    measure_fit_agrees $freqs $gains 60 1 401e6
} {1 1 1}

# 0.1 of feedthrough in phase with a resonance of 0.8 and Q 60 at 400.4 MHz.
# With u = 1 / (1 + x^2), |H|^2 = 0.01 + 0.16 u + 0.64 u, and half of the
# peak 0.81 is reached at u = 0.49375, x = 1.01258, so Q = 60 / 1.01258 =
# 59.2546 and the peak is 0.9.
proc measure_feedthrough {} {
    measure_points {1 -2 3 -4} {
        lassign [measure_pole 0.8 [expr {120 * ($f - 400.4e6) / 400.4e6}]] re im
        list [expr {$re + 0.1}] $im
    }
}
check  measure_fit_feedthrough {
    lassign [measure_feedthrough] freqs gains
    set fit [tones::fit $freqs $gains]
    list [within [dict get $fit q] 59.2546 1e-4] [within [dict get $fit h0] 0.9 1e-5] \
        [within [dict get $fit fc] 400.4e6 1e-6]
} {1 1 1}
check  measure_fit_error {
    lassign [measure_points {1 -2 3 -4} {
        measure_pole 0.8 [expr {60 * ($f / 400e6 - 400e6 / $f)}]
    }] freqs gains
    set q_error [dict get [tones::fit_error $freqs $gains] q_err_pct]
    expr {$q_error > 0.5 && $q_error < 5}
} 1

# Changes of Q, centre and peak for a 1 % error on each gain in turn, as a
# root sum of squares
proc measure_fit_spread {freqs gains} {
    set base [tones::fit $freqs $gains]
    set sums {0.0 0.0 0.0}
    for {set i 0} {$i < [llength $gains]} {incr i} {
        set moved $gains
        lset moved $i [lmap part [lindex $gains $i] {expr {$part * 1.01}}]
        set other [tones::fit $freqs $moved]
        set changes [list \
            [expr {[dict get $other q] / [dict get $base q] - 1}] \
            [expr {[dict get $other fc] / [dict get $base fc] - 1}] \
            [expr {20 * log10([dict get $other h0] / [dict get $base h0])}]]
        set sums [lmap sum $sums change $changes {expr {$sum + $change ** 2}}]
    }
    lassign $sums q fc h0
    list [expr {100 * sqrt($q)}] [expr {100 * sqrt($fc)}] [expr {sqrt($h0)}]
}

# Errors of Q in %, centre in % and peak in dB of the fit with feedthrough
check  measure_fit_error_spread {
    lassign [measure_feedthrough] freqs gains
    set error [tones::fit_error $freqs $gains]
    lassign [measure_fit_spread $freqs $gains] q fc h0
    list [close_to [dict get $error q_err_pct] $q] [close_to [dict get $error fc_err_pct] $fc] \
        [close_to [dict get $error h0_err_db] $h0]
} {1 1 1}
fails  measure_fit_two_points {tones::fit {399e6 401e6} {{0.5 0} {0.5 0}}} {NONE} {*2 points, a fit needs 3*}
fails  measure_fit_zero_gain {tones::fit {399e6 400e6 401e6} {{0.5 0} {0 0} {0.5 0}}} {NONE} {*gain 0 0 at 4e+08 Hz*}
fails  measure_fit_flat {tones::fit {390e6 400e6 410e6} {{1 0} {1 0} {1 0}}} {NONE} {*fit has no peak*}
fails  measure_fit_notch {
    lassign [measure_points {1 -2 3 -4} {
        lassign [measure_pole 0.8 [expr {120 * ($f - 400e6) / 400e6}]] re im
        list [expr {1 - $re}] [expr {-$im}]
    }] freqs gains
    tones::fit $freqs $gains
} {NONE} {*fit has no peak*}

check  measure_rejection_lower  {close_to [tones::rejection 0.8 0.08 0.04] 20} 1
check  measure_rejection_higher {close_to [tones::rejection 0.8 0.04 0.08] 20} 1

# ------------------------------------------------------------------------------
# Reading the run files
# ------------------------------------------------------------------------------

check  measure_plan_ngspice {tones::read_plan [file join $measure_cases tones.plan]} \
    {fo_mhz 300.0 cycles 120 settle 121 tones {1 -2 3 -4} far {20 -19}}
check  measure_plan_sweep {
    tones::read_plan [measure_write sweep.plan "fo_mhz 400\ncycles 160\nsettle 160\ntones -6\n"]
} {fo_mhz 400.0 cycles 160 settle 160 tones -6 far {}}
check  measure_wave_ngspice {
    set wave [tones::read_wave [file join $measure_cases head.dat]]
    list [llength [dict get $wave time]] [lindex [dict get $wave vout] end]
} {5 3.029702137155e-01}

foreach {name from to pattern} {
    missing    {}           {}            {*no plan file*}
    unknown    far          near          {*unknown key near*}
    repeated   "settle 160" "settle 160\ncycles 160" {*repeated cycles*}
    garbled    "fo_mhz 400" "fo_mhz 4o0"  {*'4o0' is not a number*}
    half_bin   "tones 1"    "tones 1.5"   {*'1.5' is not an integer*}
    on_clock   "tones 1"    "tones 0"     {*tone on the clock*}
    no_tones   "tones 1 -2 3 -4" "tones"  {*no value for tones*}
    three_far  "far 20 -19" "far 20 -19 21" {*far has 3 tones*}
    fo_zero    "fo_mhz 400" "fo_mhz 0"    {*fo_mhz at tones.plan:1 must be one positive*}
    fo_below   "fo_mhz 400" "fo_mhz -400" {*fo_mhz at tones.plan:1 must be one positive*}
    fo_two     "fo_mhz 400" "fo_mhz 400 500" {*fo_mhz at tones.plan:1 must be one positive*}
    settle_below "settle 160" "settle -1" {*negative settle*}
    tone_twice "tones 1 -2 3 -4" "tones 1 -2 3 1" {*repeated tone*}
    far_near   "far 20 -19" "far 3 -19"   {*repeated tone*}
} {
    fails measure_plan_$name {
        set path [measure_write plan_$name/tones.plan [string map [list $from $to] $measure_short]]
        if {$from eq {}} {
            file delete $path
        }
        tones::read_plan $path
    } {NONE} $pattern
}

set measure_rows [split [string trimright [measure_wave_text {4e-7 4.1e-7 4.2e-7} {0.3 0.31 0.29} {0.3 0.3 0.3}]] \n]
foreach {name text pattern} [list \
    empty      ""                                              {*empty wave file*} \
    header     "[lindex $measure_rows 0]\n"                    {*no samples*} \
    names      "time v(in) v(vout)\n[lindex $measure_rows 1]\n" {*header 'time v(in) v(vout)'*} \
    cut_row    [string range [join $measure_rows \n] 0 end-20] {*2 fields at wave.dat:4, not 3*} \
    fields     "[join $measure_rows \n] 1.0\n"                 {*4 fields at wave.dat:4*} \
    garbled    [string map {3.100 3.1x0} [join $measure_rows \n]] {*'3.1x0*' at wave.dat:3 is not a number*} \
    decreasing [string map {4.200 3.900} [join $measure_rows \n]] {*time 3.9*at wave.dat:4 does not follow 4.1*} \
    equal      [string map {4.200 4.100} [join $measure_rows \n]] {*time 4.1*at wave.dat:4 does not follow 4.1*} \
] {
    fails measure_wave_$name [list tones::read_wave [measure_write wave_$name/wave.dat $text]] {NONE} $pattern
}
fails  measure_wave_missing {tones::read_wave [file join $measure_dir none.dat]} {NONE} {*no wave file*}

# ------------------------------------------------------------------------------
# End to end on a hand calculation
# ------------------------------------------------------------------------------

# Filter of h0 0.78, fc 398.8 MHz and Q 58, which the fitted single pole
# follows within 0.005 % over the four tones. Expected: il 2.1581 dB, offset
# 1.2 / 400 = 0.3 %, and rejection 10 log10(1 + Q^2 (f/fc - fc/f)^2), which
# is 22.9727 dB above at 450 MHz and 23.1592 dB below at 352.5 MHz.
set measure_input {}
foreach offset {1 -2 3 -4 20 -19} {
    lappend measure_input [measure_tone $offset 0.01 [expr {$offset * 0.9}]]
}
set measure_wave [dict create time $measure_times \
    vin  [measure_signal $measure_times 0.3 $measure_input] \
    vout [measure_signal $measure_times 0.29 [measure_filter $measure_input 0.78 398.8e6 58]]]
set measure_run [file join $measure_dir run]
measure_write run/tones.plan $measure_short
measure_write run/tones.dat [measure_wave_text $measure_times \
    [dict get $measure_wave vin] [dict get $measure_wave vout]]

check  measure_hand {
    set figures [tones::figures $measure_plan $measure_wave]
    list [close_to [dict get $figures il_db] 2.1581 2e-4] \
        [within [dict get $figures q] 58 1e-4] \
        [close_to [dict get $figures offset_pct] 0.3 1e-4] \
        [close_to [dict get $figures centre_mhz] 398.8 1e-6] \
        [close_to [dict get $figures rej_db] 22.9727 5e-5] \
        [close_to [dict get $figures rej_upper_db] 22.9727 5e-5] \
        [close_to [dict get $figures rej_lower_db] 23.1592 5e-5] \
        [expr {[dict get $figures fit_rms_pct] < 0.01}]
} {1 1 1 1 1 1 1 1}

# Frequencies and complex gains of the near tones of a run
proc measure_near {plan wave} {
    set freqs {}
    set gains {}
    foreach pair [tones::gains $plan $wave] {
        lassign $pair offset gain
        if {$offset ni [dict get $plan far]} {
            lappend freqs [tones::frequency $plan $offset]
            lappend gains $gain
        }
    }
    list $freqs $gains
}

# Errors of the hand case under the names of the run figures
check  measure_hand_errors {
    set figures [tones::figures $measure_plan $measure_wave]
    lassign [measure_fit_spread {*}[measure_near $measure_plan $measure_wave]] q fc h0
    list [close_to [dict get $figures q_err_pct] $q] [close_to [dict get $figures offset_err_pct] $fc] \
        [close_to [dict get $figures il_err_db] $h0]
} {1 1 1}

# Near tones of the hand case rippled by 3 % up and down in turn, which one
# resonance cannot follow. The residue is the rms of fit / gain - 1, with the
# fit evaluated here from its coefficients.
check  measure_hand_ripple {
    set output [lmap tone [measure_filter $measure_input 0.78 398.8e6 58] sign {1 -1 1 -1 0 0} {
        lreplace $tone 1 1 [expr {[lindex $tone 1] * (1 + 0.03 * $sign)}]
    }]
    set wave [dict replace $measure_wave vout [measure_signal $measure_times 0.29 $output]]
    lassign [measure_near $measure_plan $wave] freqs gains
    set fit [tones::fit $freqs $gains]
    set square 0.0
    foreach f $freqs gain $gains {
        dict with fit {
            set x [expr {$f / $reference - 1}]
            set top    [list [expr {$a0r + $a1r * $x}] [expr {$a0i + $a1i * $x}]]
            set bottom [list [expr {1 + $b1r * $x}] [expr {$b1i * $x}]]
        }
        lassign $top tr ti
        lassign $bottom br bi
        lassign $gain gr gi
        set den_r [expr {$br * $gr - $bi * $gi}]
        set den_i [expr {$br * $gi + $bi * $gr}]
        set norm  [expr {$den_r ** 2 + $den_i ** 2}]
        set re [expr {($tr * $den_r + $ti * $den_i) / $norm - 1}]
        set im [expr {($ti * $den_r - $tr * $den_i) / $norm}]
        set square [expr {$square + $re ** 2 + $im ** 2}]
    }
    set rms [expr {100 * sqrt($square / 4)}]
    set figures [tones::figures $measure_plan $wave]
    list [expr {$rms > 0.5}] [close_to [dict get $figures fit_rms_pct] $rms 1e-6]
} {1 1}

# Phase of vout / vin at 395 MHz is -atan(Q (f/fc - fc/f))
check  measure_sweep {
    set plan [dict replace $measure_plan tones -2 far {}]
    set figures [tones::figures $plan $measure_wave]
    set detune [expr {58 * (395 / 398.8 - 398.8 / 395)}]
    list [dict keys $figures] [close_to [dict get $figures freq_mhz] 395] \
        [close_to [dict get $figures gain_db] [expr {20 * log10(0.78 / sqrt(1 + $detune ** 2))}] 1e-3] \
        [close_to [dict get $figures phase_deg] [expr {-atan($detune) * 180 / $measure_pi}] 1e-5]
} {{fo_mhz bin freq_mhz gain_db phase_deg} 1 1 1}
fails  measure_sweep_two_tones {
    tones::figures [dict replace $measure_plan tones {1 -2} far {}] $measure_wave
} {NONE} {*2 tones and no far tones*}
fails  measure_far_above {
    tones::figures [dict replace $measure_plan tones {1 -2 -4} far {20 3}] $measure_wave
} {NONE} {*far tones 20 3 are on one side of the clock*}
fails  measure_far_below {
    tones::figures [dict replace $measure_plan tones {1 -2 3} far {-4 -19}] $measure_wave
} {NONE} {*far tones -4 -19 are on one side of the clock*}

check  measure_post {
    set text [exec env SIGNOFF_DIR=$measure_run tclsh [file join $root measure tones_post.tcl]]
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = \S+$} $line - name]} {
            lappend names $name
        }
    }
    set names
} {fo_mhz centre_mhz offset_pct il_db q rej_db rej_upper_db rej_lower_db q_err_pct offset_err_pct il_err_db fit_rms_pct gain_p1_db gain_m2_db gain_p3_db gain_m4_db}

# A run cut 1 ns short in time still reads, but cannot be measured
check  measure_post_broken {
    set broken [file join $measure_dir broken]
    file mkdir $broken
    file copy -force [file join $measure_run tones.plan] $broken
    set rows {}
    foreach key {time vin vout} {
        lappend rows [lrange [dict get $measure_wave $key] 0 end-25]
    }
    measure_write broken/tones.dat [measure_wave_text {*}$rows]
    list [catch {exec env SIGNOFF_DIR=$broken tclsh [file join $root measure tones_post.tcl]} text options] \
        [lrange [dict get $options -errorcode] 0 0] [string match "tones: samples end at*" $text] \
        [string first " = " $text]
} {1 CHILDSTATUS 1 -1}

# ------------------------------------------------------------------------------
# Runs of ngspice
# ------------------------------------------------------------------------------

# Error in the log of a run that exits with 0
fails  measure_ngspice_error_line {
    tones::ngspice [file join $measure_dir error_line] \
        [tones::read_text [file join $measure_cases error_line.sp] deck]
} {NONE} {*ngspice failed (Error: RHS "v(nowhere) / v(in)" invalid)*}
