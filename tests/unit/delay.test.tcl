# ==============================================================================
# delay.test.tcl   delay-cell characterisation and its reported figures
# ==============================================================================

source [file join $root char delay.tcl]

# ------------------------------------------------------------------------------
# Parsing of signoff sim output
# ------------------------------------------------------------------------------

set delay_line_tt "delay tt itail_ua=100.0: itail_ua=100, vpg_v=0.55968, vbn_v=0.37283, vtail_v=0.6156, gain=1.5274, swing_v=0.26878, f_ring_mhz=140.45, delay_ps=445.01, delay2_ps=445.01"
set delay_line_ss "delay ss_hot itail_ua=100.0: itail_ua=100, vpg_v=0.47138, vbn_v=0.38077, vtail_v=0.55541, gain=1.5474, swing_v=0.28928, f_ring_mhz=122.7, delay_ps=509.36, delay2_ps=509.36"

check  delay_parse_good {
    delay_parse tt 100 "$delay_line_tt\nNot a sign-off. Schematic of delay_cell" {gain f_ring_mhz delay_ps}
} {itail_ua 100 vpg_v 0.55968 vbn_v 0.37283 vtail_v 0.6156 gain 1.5274 swing_v 0.26878 f_ring_mhz 140.45 delay_ps 445.01 delay2_ps 445.01}
check  delay_parse_corner {
    set figures [delay_parse ss_hot 100 "$delay_line_tt\n$delay_line_ss" $delay_figures]
    list [dict get $figures gain] [dict get $figures f_ring_mhz]
} {1.5474 122.7}
check  delay_parse_current {
    set other [string map {itail_ua=100.0 itail_ua=250.0 gain=1.5274 gain=1.6358} $delay_line_tt]
    dict get [delay_parse tt 250 "$delay_line_tt\n$other" $delay_figures] gain
} 1.6358
fails  delay_parse_garbled {
    delay_parse tt 100 [string map {gain=1.5274 gain=1.5x74} $delay_line_tt] $delay_figures
} {NONE} {*unreadable figure 'gain=1.5x74' at tt, 100 uA*}
fails  delay_parse_failed_run {
    delay_parse tt 100 "delay tt itail_ua=100.0: ngspice: Error: TSTOP is invalid" $delay_figures
} {NONE} {*unreadable figure*at tt, 100 uA*}
fails  delay_parse_missing {
    delay_parse tt 100 [string map {", delay2_ps=445.01" ""} $delay_line_tt] $delay_figures
} {NONE} {*no delay2_ps at tt, 100 uA*}
fails  delay_parse_no_corner {delay_parse ss_hot 100 $delay_line_tt $delay_figures} {NONE} {*no run at ss_hot, 100 uA*}
fails  delay_parse_empty  {delay_parse tt 100 "" $delay_figures} {NONE} {*no run at tt, 100 uA*}

# nan, inf and hex figures are unreadable
foreach {delay_name delay_value} {nan nan inf inf hex 0x10} {
    fails  delay_parse_$delay_name [list delay_parse tt 100 \
        [string map [list gain=1.5274 gain=$delay_value] $delay_line_tt] $delay_figures] \
        {NONE} "*unreadable figure 'gain=$delay_value' at tt, 100 uA*"
}
# 0x64 is 100 to expr, but not a current that signoff sim prints
fails  delay_parse_hex_current {
    delay_parse tt 100 [string map {itail_ua=100.0: itail_ua=0x64:} $delay_line_tt] $delay_figures
} {NONE} {*no run at tt, 100 uA*}

# Settings and figures of a run, and nan, inf and hex in either
check  char_runs_good {
    char_runs tones_core "tones_core tt fo_mhz=400.0 gap=1e-11: q=58, il_db=-2.2\ndelay tt: gain=1"
} {{{corner tt fo_mhz 400.0 gap 1e-11} {q 58 il_db -2.2}}}
foreach {delay_name delay_value} {nan nan inf inf hex 0x10} {
    fails  char_runs_figure_$delay_name [list char_runs tones_core "tones_core tt fo_mhz=400.0: q=$delay_value"] \
        {NONE} "*unreadable figure 'q=$delay_value'*"
    fails  char_runs_setting_$delay_name [list char_runs tones_core "tones_core tt fo_mhz=$delay_value: q=58"] \
        {NONE} "*unreadable setting 'fo_mhz=$delay_value'*"
}

# ------------------------------------------------------------------------------
# Committed report
# ------------------------------------------------------------------------------

set delay_report_file [file join $root doc delay_char.rst]

check  delay_read_rows {
    set rows [delay_read $delay_report_file tt]
    expr {[dict keys $rows] eq $delay_currents
        && [string is double -strict [dict get $rows 100 gain]]}
} 1
fails  delay_read_missing {delay_read $delay_report_file sf} {NONE} {*no table for sf*}

# Table of corner tt with the given rows, read back
proc delay_read_case {rows} {
    global root
    set rule "==========  =====  =======  ==========  ========="
    set lines [list "2.1 Corner tt" ------------- "" $rule \
        "Itail (uA)  Gain   f (MHz)  Delay (ps)  Swing (V)" $rule {*}$rows $rule]
    set path [file join $root build tests delay_read.rst]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    delay_read $path tt
}

set delay_row_good "100         1.693  149.4    418.3       0.279"

# Rows of five figures, a stopped ring with none for its frequency and delay
check  delay_read_case_good {
    dict get [delay_read_case [list "80          1.668  126.4    494.4       0.263" $delay_row_good]] 100
} {gain 1.693 f_ring_mhz 149.4 delay_ps 418.3 swing_v 0.279}
check  delay_read_stopped {
    dict get [delay_read_case [list "60          1.631  none     none        0.247"]] 60
} {gain 1.631 f_ring_mhz none delay_ps none swing_v 0.247}

# Short, long and garbled rows, a lone none, and nan, inf and hex figures
fails  delay_read_short {
    delay_read_case [list "100         1.693  149.4    418.3"]
} {NONE} {*unreadable row '100 * 418.3'*}
fails  delay_read_long {
    delay_read_case [list "$delay_row_good  0.1"]
} {NONE} {*unreadable row*}
fails  delay_read_garbled {
    delay_read_case [list [string map {149.4 14x.4} $delay_row_good]]
} {NONE} {*unreadable figure '14x.4'*}
fails  delay_read_one_none {
    delay_read_case [list [string map {149.4 none} $delay_row_good]]
} {NONE} {*unreadable figure 'none'*}
foreach {delay_name delay_value} {nan nan inf inf hex 0x10} {
    fails  delay_read_$delay_name \
        [list delay_read_case [list [string map [list 1.693 $delay_value] $delay_row_good]]] \
        {NONE} "*unreadable figure '$delay_value'*"
}

# Every figure but the gain must be above 0, and 0 itself is not.
foreach {delay_name delay_old delay_new} {
    current 100 0  frequency 149.4 0  delay 418.3 -418.3  swing 0.279 0.0
} {
    fails  delay_read_zero_$delay_name \
        [list delay_read_case [list [string map [list $delay_old $delay_new] $delay_row_good]]] \
        {NONE} "*figure $delay_new in row*is not positive*"
}
check  delay_read_least_positive {
    dict get [delay_read_case [list "1e-3  -0.5  1e-3  1e-3  1e-3"]] 1e-3
} {gain -0.5 f_ring_mhz 1e-3 delay_ps 1e-3 swing_v 1e-3}

# ------------------------------------------------------------------------------
# Operating range from the ring frequencies
# ------------------------------------------------------------------------------

# Ring frequency tables of two corners over three currents
proc delay_range_case {fast slow} {
    set results {}
    foreach current {80 100 300} f1 $fast f2 $slow {
        dict set results fast $current f_ring_mhz $f1
        dict set results slow $current f_ring_mhz $f2
    }
    return $results
}

check  delay_range_both {
    delay_range [delay_range_case {140 160 300} {110 130 255}] {fast slow} {80 100 300}
} {80 300}
check  delay_range_order {
    delay_range [delay_range_case {140 160 300} {110 130 255}] {slow fast} {300 100 80}
} {80 300}
check  delay_range_low_edge {
    delay_range [delay_range_case {140 150 300} {110 130 255}] {fast slow} {80 100 300}
} {100 300}
check  delay_range_low_past {
    delay_range [delay_range_case {140 150.1 300} {110 130 255}] {slow fast} {80 100 300}
} {80 300}
check  delay_range_high_edge {
    delay_range [delay_range_case {140 260 300} {110 250 255}] {fast slow} {80 100 300}
} {80 100}
fails  delay_range_high_short {
    delay_range [delay_range_case {140 160 300} {110 130 249.9}] {fast slow} {80 100 300}
} {NONE} {*do not span*}
fails  delay_range_stopped {
    delay_range [delay_range_case {0 160 300} {110 130 255}] {fast slow} {80 100 300}
} {NONE} {*do not span*}

# ------------------------------------------------------------------------------
# Gain against gm Rp, one ngspice run of the schematic at tt
# ------------------------------------------------------------------------------

proc delay_gain_case {} {
    global root env delay_number
    set folder [file join $root build tests delay_gain]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root tests cases delay_gain delay_gain.sp] $folder
    file copy [file join $root schematic delay_cell.spice] $folder
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set text [exec env PDK=ihp-sg13g2 sh -c "cd '$folder' && ngspice -b delay_gain.sp 2>&1"]
    if {[regexp -line {^\s*(Error|ERROR|error).*$} $text line]} {
        error "ngspice: $line"
    }
    set figures {}
    foreach name {itail_ua gain gm_pair gds_pair gds_load} {
        if {![regexp -line "^$name = (\\S+)\$" $text - value] || ![regexp $delay_number $value]} {
            error "no $name in the ngspice output"
        }
        dict set figures $name $value
    }
    return $figures
}

# One run serves the checks below, and a failed run fails each of them.
if {[catch {delay_gain_case} delay_gain_figures]} {
    set delay_gain_error $delay_gain_figures
}

proc delay_gain_figure {name} {
    global delay_gain_figures delay_gain_error
    if {[info exists delay_gain_error]} {
        error $delay_gain_error
    }
    return [dict get $delay_gain_figures $name]
}

# gm Rp with Rp = 1 / (gds_load + gds_pair)
proc delay_gain_hand {} {
    expr {[delay_gain_figure gm_pair]
        / ([delay_gain_figure gds_load] + [delay_gain_figure gds_pair])}
}

check  delay_gain_bias {
    within [delay_gain_figure itail_ua] 150 0.001
} 1
check  delay_gain_against_gm_rp {
    within [delay_gain_figure gain] [delay_gain_hand] 0.2
} 1
check  delay_gain_catches_double {
    set gain [delay_gain_figure gain]
    list [within [expr {2 * $gain}] [delay_gain_hand] 0.2] \
        [within [expr {$gain / 2}] [delay_gain_hand] 0.2]
} {0 0}

# ------------------------------------------------------------------------------
# Ring delay against the delay of one cell, signoff sim of the schematic at tt
# ------------------------------------------------------------------------------

# 400 uA keeps the run short.
check  delay_ring_second_measure {
    set here [pwd]
    cd $root
    set failed [catch {exec signoff sim signoff/npath_bpf.toml delay -j 1 \
        --out build/tests/delay_ring --corner tt --schematic --at itail_ua=400 2>@1} text]
    cd $here
    set ring [delay_parse tt 400 $text $delay_figures]
    if {$failed} {
        error "signoff sim failed: $text"
    }
    expr {[dict get $ring f_ring_mhz] > 0
        && [within [dict get $ring delay_ps] [dict get $ring delay2_ps] 0.05]}
} 1

# ------------------------------------------------------------------------------
# Report from made-up figures
# ------------------------------------------------------------------------------

proc delay_report_case {gains {frequencies {140 160 320}}} {
    global delay_figures
    set results {}
    foreach corner {tt ss_hot} scale {1.0 0.8} {
        foreach current {80 100 300} f $frequencies gain $gains {
            foreach figure $delay_figures {
                dict set results $corner $current $figure 0.5
            }
            dict set results $corner $current itail_ua $current
            dict set results $corner $current gain $gain
            dict set results $corner $current f_ring_mhz [expr {$f * $scale}]
        }
    }
    set conditions {tt {process tt vdd 1.2 temp 27} ss_hot {process ss vdd 1.14 temp 125}}
    return [delay_report $results $conditions {tt ss_hot} {80 100 300} abc1234 schematic]
}

check  delay_report_meets {
    set text [delay_report_case {1.6 1.7 2.0}]
    list [string match {*The gain at 80 uA meets the minimum*} $text] \
        [string match "*ss_hot  80 *none in the swept range*" $text]
} {1 1}
check  delay_report_short {
    string match {*The gain at 80 uA does not meet the minimum of 1.5 at tt and ss_hot*} \
        [delay_report_case {1.5 1.7 2.0}]
} 1
check  delay_report_third {
    string match {*tt * 80 *1.600*100, 300*} [delay_report_case {1.6 2.7 3.0}]
} 1

# Gain at the least current exactly 1.5 is short, and 1.501 meets.
check  delay_report_least_above {
    string match {*The gain at 80 uA meets the minimum of 1.5 at every corner*} \
        [delay_report_case {1.501 1.7 2.0}]
} 1

# Gain exactly at the third-mode limit is not listed, and 0.001 above it is.
check  delay_high_gain_at {
    delay_high_gain {80 {gain 1.6} 100 {gain 2.6} 300 {gain 2.601}} 2.6
} 300
check  delay_high_gain_order {
    delay_high_gain {80 {gain 2.601} 100 {gain 2.6} 300 {gain 1.6}} 2.6
} 80
check  delay_high_gain_none {
    delay_high_gain {80 {gain 2.6}} 2.6
} {none in the swept range}
check  delay_report_third_at {
    string match "*\ntt      80          1.600  300\n*" [delay_report_case {1.6 2.6 2.601}]
} 1

# A ring at 0 MHz has stopped and reads back as none, and one at 0.125 MHz runs.
check  delay_report_stopped {
    set path [file join $root build tests delay_stopped.rst]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [delay_report_case {1.6 1.7 2.0} {0 150 320}]
    close $handle
    dict get [delay_read $path ss_hot] 80
} {gain 1.600 f_ring_mhz none delay_ps none swing_v 0.500}
check  delay_report_barely_running {
    set text [delay_report_case {1.6 1.7 2.0} {0.125 150 320}]
    list [string match {*A ring that does not oscillate*} $text] \
        [string match "*\n80          1.600  0.1      0.5         0.500\n*" $text]
} {0 1}

# ------------------------------------------------------------------------------
# Options and the netlist that signoff sim ran
# ------------------------------------------------------------------------------

set char_extracted "delay tt: gain=1.6\nNot a sign-off. Extracted netlists of 1 cell."
set char_schematic_text "delay tt: gain=1.6\nNot a sign-off. Schematic of delay_cell, which has no layout."

check  char_no_option     {char_schematic delay {}} 0
check  char_schematic     {char_schematic delay -schematic} 1
fails  char_bad_option    {char_schematic delay -fast} NONE {usage: tclsh char/delay.tcl*}
fails  char_two_options   {char_schematic delay {-schematic -schematic}} NONE {usage:*}
check  char_extracted     {char_netlist delay delay_cell $char_extracted 0} {extracted netlist}
check  char_asked_schematic {char_netlist delay delay_cell $char_schematic_text 1} schematic
fails  char_fell_back     {char_netlist delay delay_cell $char_schematic_text 0} NONE {*delay_cell has no layout*}
fails  char_unsaid        {char_netlist delay delay_cell "delay tt: gain=1.6" 0} NONE {*did not say which netlist*}
