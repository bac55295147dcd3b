# ==============================================================================
# tones_check.test.tcl   short form against sweep, step and settle
# ==============================================================================

source [file join $root char tones_check.tcl]

# ------------------------------------------------------------------------------
# Parsing of signoff sim output
# ------------------------------------------------------------------------------

set check_line_sweep "tones_core tt fo_mhz=400.0 sweep=-2.0: fo_mhz=400, bin=-2, freq_mhz=395, gain_db=-5.4828, phase_deg=38.678"
set check_line_step  "tones_core tt fo_mhz=400.0 step=2.5e-11: fo_mhz=400, q=60.8, il_db=1.44"

check  check_parse_labels {
    lindex [check_parse "$check_line_sweep\nNot a sign-off. Extracted netlists"] 0 0
} {corner tt fo_mhz 400.0 sweep -2.0}
check  check_parse_figures {
    dict get [lindex [check_parse $check_line_step] 0 1] q
} 60.8
fails  check_parse_garbled {
    check_parse [string map {il_db=1.44 il_db=1.4.4} $check_line_step]
} {NONE} {*unreadable figure 'il_db=1.4.4'*}
fails  check_parse_error_line {
    check_parse "tones_core tt fo_mhz=400.0: ngspice failed"
} {NONE} {*unreadable figure*}
fails  check_parse_no_colon {check_parse "tones_core tt fo_mhz=400.0"} {NONE} {*unreadable line*}
check  check_run_numeric {
    dict get [check_run [check_parse $check_line_sweep] {sweep -2} gain_db] gain_db
} -5.4828
fails  check_run_missing {check_run [check_parse $check_line_sweep] {sweep 3} {}} {NONE} {*0 runs with sweep 3*}
fails  check_run_twice {
    check_run [check_parse "$check_line_sweep\n$check_line_sweep"] {sweep -2} {}
} {NONE} {*2 runs with sweep -2*}
fails  check_run_figure {check_run [check_parse $check_line_step] {step 2.5e-11} gain_db} \
    {NONE} {*no gain_db in the run*}

# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

set check_short {centre_mhz 399.0 il_db 1.5 q 60.0 q_err_pct 1.2}

# A fit dict for a centre, loss and Q
proc check_fit {centre loss q} {
    dict create fc [expr {$centre * 1e6}] h0 [expr {10 ** (-$loss / 20.0)}] q $q
}

check  check_sweep_inside {
    check_failed [check_sweep_rows $check_short [check_fit 399.398 1.599 60.71]]
} {}
check  check_sweep_centre_past {
    check_failed [check_sweep_rows $check_short [check_fit 399.4 1.5 60.0]]
} {{Centre (MHz)}}
check  check_sweep_centre_below {
    check_failed [check_sweep_rows $check_short [check_fit 398.6 1.5 60.0]]
} {{Centre (MHz)}}
check  check_sweep_loss_past {
    check_failed [check_sweep_rows $check_short [check_fit 399.0 1.399 60.0]]
} {{Loss (dB)}}
check  check_sweep_q_past {
    check_failed [check_sweep_rows $check_short [check_fit 399.0 1.5 59.27]]
} Q

# Loss and Q exactly at their limits and just past, on a lossless fit. Q of
# 64.5 and 63.5 against 64 differ by exactly 0.78125 %.
set check_edge_short {centre_mhz 399.0 il_db 0.1 q 64.0 q_err_pct 0.78125}
check  check_sweep_loss_at_limit {
    list [check_failed [check_sweep_rows $check_edge_short [check_fit 399.0 0.0 64.0]]] \
        [check_failed [check_sweep_rows [dict replace $check_edge_short il_db -0.1] [check_fit 399.0 0.0 64.0]]]
} {{} {}}
check  check_sweep_loss_just_past {
    check_failed [check_sweep_rows [dict replace $check_edge_short il_db 0.101] [check_fit 399.0 0.0 64.0]]
} {{Loss (dB)}}
check  check_sweep_q_at_limit {
    list [check_failed [check_sweep_rows $check_edge_short [check_fit 399.0 0.1 64.5]]] \
        [check_failed [check_sweep_rows $check_edge_short [check_fit 399.0 0.1 63.5]]]
} {{} {}}
check  check_sweep_q_just_past {
    list [check_failed [check_sweep_rows $check_edge_short [check_fit 399.0 0.1 64.51]]] \
        [check_failed [check_sweep_rows $check_edge_short [check_fit 399.0 0.1 63.49]]]
} {Q Q}

set check_run_short {gain_p1_db -4.6 gain_m2_db -5.5 gain_p3_db -10.3 gain_m4_db -10.8
    rej_upper_db 19.9 rej_lower_db 19.6 il_db 1.44 q 60.0 q_err_pct 1.2}
check  check_step_inside {
    check_failed [check_run_rows $check_run_short [dict replace $check_run_short gain_m2_db -5.599 q 60.7]]
} {}
check  check_step_gain_past {
    check_failed [check_run_rows $check_run_short [dict replace $check_run_short gain_p3_db -10.401]]
} gain_p3_db
check  check_step_far_past {
    check_failed [check_run_rows $check_run_short [dict replace $check_run_short rej_lower_db 19.701]]
} rej_lower_db
check  check_step_q_past {
    check_failed [check_run_rows $check_run_short [dict replace $check_run_short q 60.73]]
} q

# Each figure of a run exactly at its limit, either way, and just past
set check_run_edge {gain_p1_db 0.0 gain_m2_db 0.0 gain_p3_db 0.0 gain_m4_db 0.0
    rej_upper_db 0.0 rej_lower_db 0.0 il_db 0.0 q 64.0 q_err_pct 0.78125}
foreach figure {gain_p1_db gain_m2_db gain_p3_db gain_m4_db rej_upper_db rej_lower_db il_db} {
    check  check_run_${figure}_at_limit {
        list [check_failed [check_run_rows $check_run_edge [dict replace $check_run_edge $figure 0.1]]] \
            [check_failed [check_run_rows $check_run_edge [dict replace $check_run_edge $figure -0.1]]]
    } {{} {}}
    check  check_run_${figure}_just_past {
        list [check_failed [check_run_rows $check_run_edge [dict replace $check_run_edge $figure 0.101]]] \
            [check_failed [check_run_rows $check_run_edge [dict replace $check_run_edge $figure -0.101]]]
    } [list $figure $figure]
}
check  check_run_q_at_limit {
    list [check_failed [check_run_rows $check_run_edge [dict replace $check_run_edge q 64.5]]] \
        [check_failed [check_run_rows $check_run_edge [dict replace $check_run_edge q 63.5]]]
} {{} {}}
check  check_run_q_just_past {
    list [check_failed [check_run_rows $check_run_edge [dict replace $check_run_edge q 64.51]]] \
        [check_failed [check_run_rows $check_run_edge [dict replace $check_run_edge q 63.49]]]
} {q q}

# The fit of the sweep on a known resonance: 0.8 with Q 60 at 399.2 MHz, and
# each run printed to five digits as signoff does
check  check_sweep_fit_known {
    set text {}
    foreach bin {-3 -2 -1 1 2 3} {
        set f [expr {400.0 + 2.5 * $bin}]
        set x [expr {120.0 * ($f - 399.2) / 399.2}]
        set gain [expr {20 * log10(0.8 / sqrt(1 + $x * $x))}]
        set phase [expr {-atan($x) * 180 / acos(-1)}]
        append text [format "tones_core tt fo_mhz=400.0 sweep=%s.0: freq_mhz=%s, gain_db=%.5g, phase_deg=%.5g\n" \
            $bin $f $gain $phase]
    }
    set fit [check_sweep_fit [check_parse $text] {-3 -2 -1 1 2 3}]
    list [within [dict get $fit q] 60 1e-3] [within [dict get $fit h0] 0.8 1e-4] \
        [within [dict get $fit fc] 399.2e6 1e-6]
} {1 1 1}
