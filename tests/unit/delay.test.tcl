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

proc delay_report_case {gains} {
    global delay_figures
    set results {}
    foreach corner {tt ss_hot} scale {1.0 0.8} {
        foreach current {80 100 300} f {140 160 320} gain $gains {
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
