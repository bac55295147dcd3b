# ==============================================================================
# filter_core.test.tcl   filter-core figures against parsers and hand values
# ==============================================================================

source [file join $root char filter_core.tcl]

# ------------------------------------------------------------------------------
# Parsing of signoff sim output
# ------------------------------------------------------------------------------

set core_line_tt "core tt: r_ohm=501.63, cx_ff=387.56, cxg_ff=185.98, c0_pf=13.74, c1_pf=13.737, c2_pf=13.737, c3_pf=13.739, c4_pf=13.739, c5_pf=13.737, c6_pf=13.737, c7_pf=13.723, c_mean_pf=13.736, c_spread_pct=0.12449"
set core_line_ss [string map {"core tt:" "core ss_hot:" r_ohm=501.63 r_ohm=557.1} $core_line_tt]

check  core_parse_good {
    set figures [core_parse tt "$core_line_tt\nNot a sign-off. Extracted netlists" $core_figures]
    list [dict get $figures r_ohm] [dict get $figures c7_pf] [dict get $figures c_spread_pct]
} {501.63 13.723 0.12449}
check  core_parse_corner {
    dict get [core_parse ss_hot "$core_line_tt\n$core_line_ss" $core_figures] r_ohm
} 557.1
fails  core_parse_garbled {
    core_parse tt [string map {cx_ff=387.56 cx_ff=387.5.6} $core_line_tt] $core_figures
} {NONE} {*unreadable figure 'cx_ff=387.5.6' at tt*}
fails  core_parse_missing {
    core_parse tt [string map {", c7_pf=13.723" ""} $core_line_tt] $core_figures
} {NONE} {*no c7_pf at tt*}
fails  core_parse_no_corner {core_parse ff_cold "$core_line_tt\n$core_line_ss" $core_figures} \
    {NONE} {*no run at ff_cold*}
fails  core_parse_failed_run {
    core_parse tt "core tt: ngspice: Error: no assignment found., Error: no assignment found. and 6 more" $core_figures
} {NONE} {*unreadable figure*at tt*}
fails  core_parse_twice   {core_parse tt "$core_line_tt\n$core_line_tt" $core_figures} {NONE} {*2 runs at tt*}
fails  core_parse_empty   {core_parse tt "" $core_figures} {NONE} {*no run at tt*}

# ------------------------------------------------------------------------------
# Mean and spread of the paths
# ------------------------------------------------------------------------------

proc core_paths_case {values mean spread} {
    global core_paths
    set figures {}
    foreach path $core_paths value $values {
        dict set figures $path $value
    }
    dict set figures c_mean_pf $mean
    dict set figures c_spread_pct $spread
    return $figures
}

# 13.6 to 13.8 around a mean of 13.7 is a spread of 0.2 / 13.7 = 1.4599%.
check  core_spread_greatest_first {
    lassign [core_spread {13.8 13.7 13.7 13.7 13.7 13.7 13.7 13.6}] mean spread
    list [close_to $mean 13.7] [close_to $spread [expr {0.2 / 13.7 * 100}]]
} {1 1}
check  core_spread_least_first {
    lassign [core_spread {13.6 13.7 13.7 13.7 13.7 13.7 13.7 13.8}] mean spread
    list [close_to $mean 13.7] [close_to $spread [expr {0.2 / 13.7 * 100}]]
} {1 1}
check  core_spread_inside {
    close_to [lindex [core_spread {13.7 13.7 13.8 13.7 13.6 13.7 13.7 13.7}] 1] [expr {0.2 / 13.7 * 100}]
} 1
# 9.8 and 13.7 sort by value, not as text, in both orders
check  core_spread_digits {
    lassign [core_spread {9.8 13.7 13.1}] mean spread
    lassign [core_spread {13.7 13.1 9.8}] - reversed
    list [close_to $mean 12.2] [close_to $spread [expr {3.9 / 12.2 * 100}]] [close_to $reversed $spread]
} {1 1 1}
fails  core_spread_garbled {core_spread {13.7 13.7 1e3.7 13.7}} {NONE} {*unreadable path capacitance '1e3.7'*}
fails  core_spread_zero    {core_spread {13.7 0 13.7}} {NONE} {*unreadable path capacitance '0'*}
fails  core_spread_negative {core_spread {13.7 -1.0 13.7}} {NONE} {*unreadable path capacitance '-1.0'*}
fails  core_spread_empty   {core_spread {}} {NONE} {*no path capacitance*}

check  core_check_paths_good {
    core_check_paths tt [core_parse tt $core_line_tt $core_figures]
} {}
# A mean 0.99e-4 off passes, and 1.1e-4 off fails.
check  core_check_mean_edge {
    core_check_paths tt [core_paths_case {13.6 13.7 13.7 13.7 13.7 13.7 13.7 13.8} 13.70135 1.4599]
} {}
fails  core_check_mean_past {
    core_check_paths tt [core_paths_case {13.6 13.7 13.7 13.7 13.7 13.7 13.7 13.8} 13.70151 1.4599]
} {NONE} {*c_mean_pf=13.70151 at tt*}

# Paths of 1250 pF make 1e-4 of the mean exact as a double (0.125 pF). A
# mean exactly that far off either way passes, and 1.008e-4 off fails.
set core_even_paths {1249 1250 1250 1250 1250 1250 1250 1251}
check  core_check_mean_at {
    list [core_check_paths tt [core_paths_case $core_even_paths 1250.125 0.16]] \
        [core_check_paths tt [core_paths_case $core_even_paths 1249.875 0.16]]
} {{} {}}
fails  core_check_mean_just_past {
    core_check_paths tt [core_paths_case $core_even_paths 1250.126 0.16]
} {NONE} {*c_mean_pf=1250.126 at tt*}

# Equal paths have a spread of exactly 0, so 0.01 printed is at the tolerance.
check  core_check_spread_at {
    core_check_paths tt [core_paths_case [lrepeat 8 13.7] 13.7 0.01]
} {}
fails  core_check_spread_just_past {
    core_check_paths tt [core_paths_case [lrepeat 8 13.7] 13.7 0.0101]
} {NONE} {*c_spread_pct=0.0101 at tt*}

check  core_check_spread_edge {
    core_check_paths tt [core_paths_case {13.6 13.7 13.7 13.7 13.7 13.7 13.7 13.8} 13.7 1.4695]
} {}
fails  core_check_spread_past {
    core_check_paths tt [core_paths_case {13.6 13.7 13.7 13.7 13.7 13.7 13.7 13.8} 13.7 1.4700]
} {NONE} {*c_spread_pct=1.4700 at tt*}
fails  core_check_spread_order {
    core_check_paths tt [core_paths_case {13.8 13.7 13.7 13.7 13.7 13.7 13.7 13.6} 13.7 0]
} {NONE} {*c_spread_pct=0 at tt*}

# ------------------------------------------------------------------------------
# Limits of node X and of the spread
# ------------------------------------------------------------------------------

check  core_cx_at        {core_cx_meets 40.0}  1
check  core_cx_past      {core_cx_meets 40.01} 0
check  core_spread_under {core_spread_meets 0.4999} 1
check  core_spread_at    {core_spread_meets 0.5} 0
fails  core_cx_garbled   {core_cx_meets 4o.0} {NONE} {*unreadable Cx '4o.0'*}
fails  core_spread_missing {core_spread_meets {}} {NONE} {*unreadable spread ''*}

check  core_failing_corners {
    set results [dict create tt {cx_ff 40.0} ss_hot {cx_ff 40.01} ff_cold {cx_ff 39.0}]
    list [core_failing $results {tt ss_hot ff_cold} cx_ff core_cx_meets] \
        [core_failing $results {ff_cold ss_hot tt} cx_ff core_cx_meets]
} {ss_hot ss_hot}

# ------------------------------------------------------------------------------
# Area from the report of signoff run --only lvs
# ------------------------------------------------------------------------------

set core_report_json {{
 "figures": {
  "sw_nmos.area_um2": 40.285,
  "filter_core.area_um2": 81234.5
 },
 "checks": {
  "lvs": {
   "status": "fail",
   "items": [
    {"name": "cap_array", "status": "fail", "text": "no layout"},
    {"name": "filter_core", "status": "pass", "text": "26 devices and 12 ports match"}
   ],
   "figures": {"filter_core.area_um2": {"value": 81234.5, "recorded": true}}
  }
 }
}}

check  core_area_good    {core_area $core_report_json} 81234.5
fails  core_area_missing {
    core_area [string map {{"filter_core.area_um2": 81234.5} {"other.area_um2": 1.0}} $core_report_json]
} {NONE} {*no readable filter_core.area_um2*}
fails  core_area_garbled {
    core_area [string map {{"filter_core.area_um2": 81234.5} {"filter_core.area_um2": "81k"}} $core_report_json]
} {NONE} {*no readable filter_core.area_um2*}
fails  core_area_lvs_failed {
    core_area [string map {{"filter_core", "status": "pass"} {"filter_core", "status": "fail"}} $core_report_json]
} {NONE} {*LVS of filter_core did not pass (fail)*}
fails  core_area_no_item {
    core_area [string map {{"name": "filter_core"} {"name": "res_array"}} $core_report_json]
} {NONE} {*no LVS item for filter_core*}

# ------------------------------------------------------------------------------
# Report from made-up figures
# ------------------------------------------------------------------------------

# Tones figures of every run, the loss at the last corner and 500 MHz given
proc core_tones_case {loss {corners {tt ss_hot}} {fos {300 400 500}}} {
    global core_tones_figures
    set tones {}
    foreach corner $corners {
        foreach fo $fos {
            foreach figure $core_tones_figures {
                dict set tones $corner $fo $figure 1.0
            }
            dict set tones $corner $fo q 60.0
            dict set tones $corner $fo rej_db 18.0
            dict set tones $corner $fo il_db 2.5
            dict set tones $corner $fo centre_mhz [expr {$fo - 1.0}]
        }
    }
    dict set tones [lindex $corners end] 500 il_db $loss
    return $tones
}

# Gap runs and their model, with the rejection at each gap given
proc core_gap_case {rejections} {
    set gaps {}
    foreach gap {0 10 20} rejection $rejections {
        dict set gaps $gap [dict create il_db 2.3 q 62.0 rej_db $rejection]
    }
    return $gaps
}

set core_specs {
    insertion_loss_300 {max 4.0 fo_mhz 300.0} insertion_loss_400 {max 4.0 fo_mhz 400.0}
    insertion_loss_500 {max 4.0 fo_mhz 500.0} rejection_300 {min 15.0 fo_mhz 300.0}
    rejection_400 {min 15.0 fo_mhz 400.0} rejection_500 {min 15.0 fo_mhz 500.0}
    centre_offset {max 1.0} q {min 40.0 fo_mhz 400.0}
}

proc core_report_case {cx spread {loss 2.5} {crossing_loss 2.8}} {
    global core_figures core_specs
    set results {}
    foreach corner {tt ss_hot} {
        foreach figure $core_figures {
            dict set results $corner $figure 13.7
        }
        dict set results $corner r_ohm 501.6
        dict set results $corner cx_ff $cx
        dict set results $corner cxg_ff 20.0
        dict set results $corner c_spread_pct $spread
    }
    dict set results ss_hot cx_ff [expr {$cx + 1}]
    set conditions {tt {process tt vdd 1.2 temp 27} ss_hot {process ss vdd 1.14 temp 125}}
    set crossings [core_tones_case $crossing_loss {ss_hot_bcs ff_cold_wcs} {400 500}]
    return [core_report $results [core_tones_case $loss] $crossings \
        [core_gap_case {17.1 16.6 16.2}] [core_gap_case {17.2 16.7 16.25}] \
        $core_specs $conditions {tt ss_hot} abc1234 "extracted netlist" 81234.5 \
        {"signoff sim signoff/npath_bpf.toml core"}]
}

check  core_report_meets {
    set text [core_report_case 39.0 0.4999]
    list [string match "*meets the budget of 140 fF at every corner*" $text] \
        [string match "*spread is 0.500%, within the aim*" $text] \
        [string match "*tt      39.0     20.0           139.0*" $text] \
        [string match "*covers 81234.5 um2*" $text]
} {1 1 1 1}
check  core_report_tones_meet {
    string match "*Every figure meets its row*" [core_report_case 39.0 0.1 4.0]
} 1
check  core_centre_below {
    string match "*the centre lies below the clock at every point.*" \
        [string map {\n " "} [core_report_case 39.0 0.1]]
} 1
check  core_centre_above {
    set tones [core_tones_case 2.5]
    dict set tones ss_hot 300 centre_mhz 300.001
    core_centre_side $tones {tt ss_hot} {300 400 500}
} {the centre lies above the clock at ss_hot at 300 MHz}
check  core_centre_above_crossing {
    set tones [core_tones_case 2.5 {ss_hot_bcs ff_cold_wcs} {400 500}]
    dict set tones ff_cold_wcs 500 centre_mhz 500.2
    core_centre_side $tones {ss_hot_bcs ff_cold_wcs} {400 500}
} {the centre lies above the clock at ff_cold_wcs at 500 MHz}
# The least and greatest of a figure, in both orders
check  core_extreme_least {
    core_extreme {a {400 {rej_db 17.0} 500 {rej_db 16.2}} b {400 {rej_db 16.5}}} rej_db min
} {a 500}
check  core_extreme_least_other {
    core_extreme {b {400 {rej_db 16.5}} a {400 {rej_db 17.0} 500 {rej_db 16.6}}} rej_db min
} {b 400}
check  core_extreme_greatest {
    core_extreme {a {500 {il_db 2.8}} b {500 {il_db 2.9}}} il_db max
} {b 500}
check  core_extreme_greatest_other {
    core_extreme {b {500 {il_db 2.8}} a {500 {il_db 2.9}}} il_db max
} {a 500}
check  core_report_extremes {
    string match "*rejection is least at tt and 300 MHz and the loss is greatest at ff_cold_wcs and 500 MHz.*" \
        [string map {\n " "} [core_report_case 39.0 0.1]]
} 1
check  core_report_crossing_miss {
    string match "*miss their rows: insertion_loss_500 at ff_cold_wcs (4.001).*" \
        [string map {\n " "} [core_report_case 39.0 0.1 2.5 4.001]]
} 1
check  core_report_gaps {
    set text [string map {\n " "} [core_report_case 39.0 0.1]]
    list [string match "*A gap of 20 ps costs 0.90 dB of rejection on the bench and 0.95 dB in the model.*" $text] \
        [string match "*10        2.30       2.30        62.0  16.60           16.70*" $text]
} {1 1}

# ------------------------------------------------------------------------------
# Gap runs
# ------------------------------------------------------------------------------

set core_gap_lines "tones_core ss_hot_bcs fo_mhz=500.0 gap=1e-11: il_db=2.2, q=63, rej_db=16.7
tones_core ss_hot_bcs fo_mhz=500.0 gap=2e-11: il_db=2.1, q=64, rej_db=16.2"
check  core_gap_parse_good {
    set gaps [core_gap_parse $core_gap_lines ss_hot_bcs 500 {10 20} {rej_db q}]
    list [dict keys $gaps] [dict get $gaps 20 rej_db]
} {{10 20} 16.2}
fails  core_gap_parse_missing {
    core_gap_parse $core_gap_lines ss_hot_bcs 500 {10 20 30} {rej_db}
} {NONE} {*no gap run of 30 ps*}
fails  core_gap_parse_figure {
    core_gap_parse $core_gap_lines ss_hot_bcs 500 {10 20} {rej_db il_err_db}
} {NONE} {*no il_err_db in the gap run of 10 ps*}
fails  core_gap_parse_twice {
    core_gap_parse "$core_gap_lines\n[lindex [split $core_gap_lines \n] 0]" ss_hot_bcs 500 {10 20} {rej_db}
} {NONE} {*two gap runs of 10 ps*}
fails  core_gap_parse_corner {
    core_gap_parse [string map {ss_hot_bcs tt} $core_gap_lines] ss_hot_bcs 500 {10 20} {rej_db}
} {NONE} {*not ss_hot_bcs at 500 MHz with a gap*}
fails  core_gap_parse_no_gap {
    core_gap_parse "tones_core ss_hot_bcs fo_mhz=500.0: rej_db=17.1" ss_hot_bcs 500 {10} {rej_db}
} {NONE} {*not ss_hot_bcs at 500 MHz with a gap*}
fails  core_gap_parse_garbled {
    core_gap_parse "tones_core ss_hot_bcs fo_mhz=500.0 gap=1e-1x: rej_db=17.1" ss_hot_bcs 500 {10} {rej_db}
} {NONE} {*unreadable setting 'gap=1e-1x'*}
check  core_report_tones_miss {
    string match "*miss their rows: insertion_loss_500 at ss_hot (4.001).*" [core_report_case 39.0 0.1 4.001]
} 1
check  core_tones_parse_good {
    set line "tones_core tt fo_mhz=400.0: fo_mhz=400, offset_pct=0.3, il_db=2.2, q=58, rej_db=19.6"
    dict get [core_tones_parse $line tt 400 {il_db q}] tt 400 q
} 58
fails  core_tones_parse_missing {
    core_tones_parse "tones_core tt fo_mhz=400.0: fo_mhz=400, q=58" tt {400 500} {q}
} {NONE} {*no tones run at tt and 500 MHz*}
fails  core_tones_parse_figure {
    core_tones_parse "tones_core tt fo_mhz=400.0: fo_mhz=400, q=58" tt 400 {q il_db}
} {NONE} {*no il_db at tt and 400 MHz*}
fails  core_tones_parse_garbled {
    core_tones_parse "tones_core tt fo_mhz=400.0: ngspice: Error: no such vector" tt 400 {q}
} {NONE} {*unreadable figure*}
fails  core_tones_parse_twice {
    set line "tones_core tt fo_mhz=400.0: q=58"
    core_tones_parse "$line\n$line" tt 400 {q}
} {NONE} {*two tones runs at tt and 400 MHz*}
check  core_exceeds_rej_low {
    set tones [core_tones_case 2.5]
    dict set tones tt 300 rej_db 14.999
    core_tones_misses $tones {tt ss_hot} {300 400 500} $core_specs
} {{rejection_300 at tt (15)}}
# Figures exactly at their rows meet them, and just past they miss.
check  core_tones_at_rows {
    set tones [core_tones_case 4.0]
    dict set tones tt 300 rej_db 15.0
    dict set tones tt 400 q 40.0
    dict set tones ss_hot 400 offset_pct 1.0
    core_tones_misses $tones {tt ss_hot} {300 400 500} $core_specs
} {}
check  core_tones_past_rows {
    set tones [core_tones_case 4.001]
    dict set tones tt 300 rej_db 14.999
    dict set tones tt 400 q 39.999
    dict set tones ss_hot 400 offset_pct 1.001
    core_tones_misses $tones {tt ss_hot} {300 400 500} $core_specs
} {{rejection_300 at tt (15)} {q at tt (40)} {centre_offset at ss_hot (1.001)} {insertion_loss_500 at ss_hot (4.001)}}
check  core_q_only_at_400 {
    set tones [core_tones_case 2.5]
    dict set tones tt 300 q 39.0
    dict set tones ss_hot 400 q 39.99
    core_tones_misses $tones {tt ss_hot} {300 400 500} $core_specs
} {{q at ss_hot (39.99)}}

check  core_report_exceeds {
    set text [core_report_case 39.5 0.5]
    list [string match "*exceeds the budget of 140 fF at ss_hot.*" $text] \
        [string match "*spread is 0.500%, which misses the aim*" $text]
} {1 1}
check  core_report_every_corner {
    string match "*exceeds the budget of 140 fF at every corner.*" [core_report_case 40.5 0.1]
} 1
check  core_report_header {
    string match ".. Generated by char/filter_core.tcl (make char)*" [core_report_case 39.0 0.1]
} 1

# ------------------------------------------------------------------------------
# Kit model files and the extracted netlist
# ------------------------------------------------------------------------------

set core_models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set core_kit_number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

# Lines of a kit file from the one that matches first to the next that
# matches last
proc core_kit_section {file first last} {
    set handle [open $file r]
    set lines [split [read $handle] \n]
    close $handle
    set start [lsearch -regexp -nocase $lines $first]
    if {$start < 0} {
        error "core: [file tail $file] has no line like '$first'"
    }
    set stop [lsearch -regexp -nocase -start [expr {$start + 1}] $lines $last]
    if {$stop < 0} {
        error "core: [file tail $file] has no end '$last' after '$first'"
    }
    return [join [lrange $lines $start $stop] \n]
}

# First NAME = NUMBER in a section, the number quoted or not
proc core_kit_value {text name} {
    global core_kit_number
    if {![regexp -nocase "(?:^|\[\\s+(\])$name\\s*=\\s*'?($core_kit_number)" $text - value]} {
        error "core: no number for $name"
    }
    return $value
}

# SPICE number with an optional scale suffix
proc core_spice_number {text} {
    global core_kit_number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase "^($core_kit_number)(t|g|meg|k|m|u|n|p|f)?\$" $text - value suffix]} {
        error "core: unreadable number '$text'"
    }
    if {$suffix eq {}} {
        return [expr {double($value)}]
    }
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

proc core_netlist_lines {text} {
    regsub -all {\n\+} $text " " text
    return [split $text \n]
}

# Junctions of the sg13_lv_nmos terminals on a net, each as area (um2),
# perimeter (um), width (um) and fingers
proc core_junctions {text net} {
    set junctions {}
    foreach line [core_netlist_lines $text] {
        if {[lindex $line 5] ne "sg13_lv_nmos"} {
            continue
        }
        set name [lindex $line 0]
        set parameters {ng 1}
        foreach pair [lrange $line 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $pair - key value]} {
                error "core: $name: unreadable parameter '$pair'"
            }
            dict set parameters $key $value
        }
        foreach terminal {d s} net_index {1 3} {
            if {![string equal -nocase [lindex $line $net_index] $net]} {
                continue
            }
            foreach key [list a$terminal p$terminal w] {
                if {![dict exists $parameters $key]} {
                    error "core: $name has no $key on $net"
                }
            }
            lappend junctions [list \
                [expr {[core_spice_number [dict get $parameters a$terminal]] * 1e12}] \
                [expr {[core_spice_number [dict get $parameters p$terminal]] * 1e6}] \
                [expr {[core_spice_number [dict get $parameters w]] * 1e6}] \
                [dict get $parameters ng]]
        }
    }
    if {[llength $junctions] == 0} {
        error "core: no sg13_lv_nmos on $net"
    }
    return $junctions
}

# Wiring capacitance from a net to each other net, in fF, names in capitals
proc core_coupling {text net} {
    set coupling {}
    foreach line [core_netlist_lines $text] {
        if {![string match -nocase {C*} [lindex $line 0]]} {
            continue
        }
        lassign $line name first second value
        if {[string equal -nocase $first $net]} {
            set other $second
        } elseif {[string equal -nocase $second $net]} {
            set other $first
        } else {
            continue
        }
        set other [string toupper $other]
        if {![dict exists $coupling $other]} {
            dict set coupling $other 0.0
        }
        dict set coupling $other [expr {[dict get $coupling $other] + [core_spice_number $value] * 1e15}]
    }
    return $coupling
}

# Sum of a coupling dict over the nets not listed
proc core_coupling_except {coupling nets} {
    set sum 0.0
    dict for {other value} $coupling {
        if {[string toupper $other] ni [string toupper $nets]} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

set core_case_netlist [file join $root tests cases filter_core x_net.spice]
set core_case_text [read [set handle [open $core_case_netlist r]]]
close $handle

check  core_junctions_good {
    set expected {{0.4275 2.63 2.25 1} {0.765 5.18 2.25 1} {1.0 6.0 4.5 2}}
    set junctions [core_junctions $core_case_text VOUT]
    list [llength $junctions] {*}[lmap junction $junctions reference $expected {
        expr {[close_to [lindex $junction 0] [lindex $reference 0]]
            && [close_to [lindex $junction 1] [lindex $reference 1]]
            && [close_to [lindex $junction 2] [lindex $reference 2]]
            && [lindex $junction 3] == [lindex $reference 3]}
    }]
} {3 1 1 1}
fails  core_junctions_garbled {
    core_junctions [string map {as=0.765p as=0.7x5p} $core_case_text] VOUT
} {NONE} {*unreadable number '0.7x5p'*}
fails  core_junctions_missing {
    core_junctions [string map {" ps=5.18u" ""} $core_case_text] VOUT
} {NONE} {*X1 has no ps on VOUT*}
fails  core_junctions_none {core_junctions $core_case_text VDD} {NONE} {*no sg13_lv_nmos on VDD*}

check  core_coupling_good {
    set coupling [core_coupling $core_case_text VOUT]
    list [lsort [dict keys $coupling]] [close_to [core_coupling_except $coupling {G0}] 19.0] \
        [close_to [core_coupling_except $coupling {g0 C0 c1}] 1.5]
} {{C0 C1 G0 VSS} 1 1}
check  core_coupling_other_net {
    close_to [core_coupling_except [core_coupling $core_case_text c0] {VOUT}] 83.0
} 1
fails  core_coupling_garbled {
    core_coupling [string map {1.25e-14 1.25e-1.4} $core_case_text] VOUT
} {NONE} {*unreadable number '1.25e-1.4'*}

check  core_kit_section_good {
    core_kit_value [core_kit_section [file join $core_models cornerCAP.lib] \
        {^\.LIB\s+cap_wcs\s*$} {^\.ENDL\s+cap_wcs\s*$}] cap_cpara
} 1.1
fails  core_kit_section_missing {
    core_kit_section [file join $core_models cornerCAP.lib] {^\.LIB\s+cap_nominal\s*$} {^\.ENDL}
} {NONE} {*cornerCAP.lib has no line like*cap_nominal*}
fails  core_kit_value_missing {core_kit_value "+ cjorbot = 1e-3" cjorsti} {NONE} {*no number for cjorsti*}

check  within_edge {
    list [within 1.0099 1.0 0.01] [within 1.0101 1.0 0.01] \
        [within 0.9901 1.0 0.01] [within 0.9899 1.0 0.01]
} {1 0 1 0}

# ------------------------------------------------------------------------------
# Hand values from the kit's models
# ------------------------------------------------------------------------------

# One path: two cap_cmim of the drawn size, with cap_carea of the typical
# corner (F/um2) and CJSW of cmim_core (F/um), in pF
proc core_plates_hand {} {
    global core_models
    set corner [core_kit_section [file join $core_models cornerCAP.lib] \
        {^\.LIB\s+cap_typ\s*$} {^\.ENDL\s+cap_typ\s*$}]
    set model [core_kit_section [file join $core_models capacitors_mod.lib] \
        {^\.model\s+cmim_core\M} {^\.ends\s+cap_cmim}]
    set area [core_kit_value $corner cap_carea]
    set edge [core_kit_value $model CJSW]
    lassign [dict get [core_size_values] cmim] width length
    expr {2 * ($area * $width * $length + $edge * 2 * ($width + $length)) * 1e12}
}

# Two rppd units of the drawn size: rsh_rppd of the typical corner over l / weff
# plus rzspec / w at each head. The subcircuit widens w by 6 nm and the model's
# xw widens it again.
proc core_resistor_hand {} {
    global core_models core_kit_number
    set corner [core_kit_section [file join $core_models cornerRES.lib] \
        {^\.LIB\s+res_typ\s*$} {^\.ENDL\s+res_typ\s*$}]
    set model [core_kit_section [file join $core_models resistors_mod.lib] \
        {^\.subckt\s+rppd\M} {^\.ends\s+rppd}]
    set sheet [core_kit_value $corner rsh_rppd]
    set head [core_kit_value $model rzspec]
    set xw [core_kit_value $model xw]
    if {![regexp -nocase "weff\\s*=\\s*w\\s*\\+\\s*($core_kit_number)" $model - widen]} {
        error "core: no weff of rppd"
    }
    lassign [dict get [core_size_values] rppd] width length
    set width [expr {$width * 1e-6}]
    set weff [expr {$width + $widen + $xw * 1e-6}]
    expr {2 * ($sheet * $length * 1e-6 / $weff + 2 * $head / $width)}
}

# JUNCAP2 of sg13_lv_nmos with swjuncap = 3: for each junction the bottom
# area, the STI edge (perimeter less the gate edge) and the gate edge of
# width - 2 wot per finger, each as cjor (1 + V / vbir)^-p at the reference
# temperature of 27 C. Returns fF.
proc core_junction_hand {junctions reverse} {
    global core_models
    set corner [core_kit_section [file join $core_models cornerMOSlv.lib] \
        {^\.LIB\s+mos_tt\s*$} {^\.ENDL\s+mos_tt\s*$}]
    set model [core_kit_section [file join $core_models sg13g2_moslv_parm.lib] \
        {^\.model\s+sg13g2_lv_nmos_psp\s} {^\.model}]
    foreach part {bot sti gat} {
        set cjor($part) [expr {[core_kit_value $model cjor$part]
            * [core_kit_value $corner sg13g2_lv_nmos_cjor$part]}]
        set vbir($part) [core_kit_value $model vbir$part]
        set grading($part) [core_kit_value $model p$part]
    }
    set wot [expr {[core_kit_value $model wot] * 1e6}]
    set total 0.0
    foreach junction $junctions {
        lassign $junction area perimeter width fingers
        set gate [expr {$width - 2 * $fingers * $wot}]
        set size(bot) [expr {$area * 1e-12}]
        set size(sti) [expr {($perimeter - $gate) * 1e-6}]
        set size(gat) [expr {$gate * 1e-6}]
        foreach part {bot sti gat} {
            set total [expr {$total + $cjor($part) * $size($part)
                * pow(1 + $reverse / $vbir($part), -$grading($part))}]
        }
    }
    expr {$total * 1e15}
}

# The hand values at the kit's typical corner for halves of 47.6 um x 60 um
# and units of 4 um x 5.905 um:
#   2 (1.5 fF/um2 x 2856 um2 + 0.04 fF/um x 215.2 um) = 8.585216 pF
#   2 (260 Ohm x 5.905 / 4.012 + 2 x 35 Ohm um / 4 um) = 800.354 Ohm
check  core_plates_hand_value   {close_to [core_plates_hand] 8.585216 1e-5} 1
check  core_resistor_hand_value {close_to [core_resistor_hand] 800.354 1e-5} 1

# ------------------------------------------------------------------------------
# One signoff sim of the extracted filter_core at tt
# ------------------------------------------------------------------------------

# The netlist is the one that signoff sim extracted and ran, from its folder.
proc core_sim_case {} {
    global root core_figures
    if {![file exists [file join $root build filter_core.gds]]} {
        error "build/filter_core.gds is missing; make builds it"
    }
    set folder [file join build tests filter_core]
    set here [pwd]
    cd $root
    file delete -force $folder
    set failed [catch {exec signoff sim signoff/npath_bpf.toml core -j 1 \
        --out $folder --corner tt 2>@1} text]
    cd $here
    set figures [core_parse tt $text $core_figures]
    if {$failed} {
        error "signoff sim failed: $text"
    }
    char_netlist core filter_core $text 0
    set netlist [file join $root $folder netlists filter_core.spice]
    if {![file exists $netlist]} {
        error "the extracted netlist $netlist is missing"
    }
    set handle [open $netlist r]
    dict set figures netlist [read $handle]
    close $handle
    return $figures
}

# One run serves the checks below, and a failed run fails each of them.
if {[catch {core_sim_case} core_sim_result]} {
    set core_sim_error $core_sim_result
}

proc core_sim_all {} {
    global core_sim_result core_sim_error
    if {[info exists core_sim_error]} {
        error $core_sim_error
    }
    return $core_sim_result
}

proc core_sim {name} {
    dict get [core_sim_all] $name
}

set core_gates {G0 G1 G2 G3 G4 G5 G6 G7}

# Path k: the plates, plus the wiring of the path to every net but X, less the
# wiring from X to the path, which the on switch shorts. The rest is the
# switch's drain junction and channel, about 0.4% of C, so 1% is allowed.
proc core_path_hand {path} {
    set coupling [core_coupling [core_sim netlist] c$path]
    set other [core_coupling_except $coupling {VOUT}]
    set shorted [expr {[core_coupling_except $coupling {}] - $other}]
    expr {[core_plates_hand] + ($other - $shorted) * 1e-3}
}

# X with every switch off: Cx less the share returned through the gates and
# less the wiring from X to the other nets leaves the switches' junctions.
# The resistor's end capacitance and the off channels remain with them,
# about 3%, so 10% is allowed.
proc core_x_junctions {} {
    global core_gates
    set coupling [core_coupling [core_sim netlist] VOUT]
    expr {[core_sim cx_ff] - [core_sim cxg_ff] - [core_coupling_except $coupling $core_gates]}
}

# X sits at 0.30 V over a grounded body
proc core_x_hand {} {
    core_junction_hand [core_junctions [core_sim netlist] VOUT] 0.30
}

check  core_paths_against_plates {
    set outside {}
    foreach path {0 1 2 3 4 5 6 7} {
        if {![within [core_sim c${path}_pf] [core_path_hand $path] 0.01]} {
            lappend outside $path
        }
    }
    set outside
} {}
check  core_paths_catch_double {
    set hand [core_path_hand 0]
    set value [core_sim c0_pf]
    list [within [expr {2 * $value}] $hand 0.01] [within [expr {$value / 2}] $hand 0.01]
} {0 0}

# The hand value leaves out only the model's field and depletion terms, far
# below 1% at 10 mV.
check  core_r_against_sheet {
    within [core_sim r_ohm] [core_resistor_hand] 0.01
} 1
check  core_r_catch_double {
    set value [core_sim r_ohm]
    list [within [expr {2 * $value}] [core_resistor_hand] 0.01] \
        [within [expr {$value / 2}] [core_resistor_hand] 0.01]
} {0 0}

check  core_x_against_junctions {
    within [core_x_junctions] [core_x_hand] 0.10
} 1
check  core_x_catch_double {
    set value [core_x_junctions]
    list [within [expr {2 * $value}] [core_x_hand] 0.10] \
        [within [expr {$value / 2}] [core_x_hand] 0.10]
} {0 0}
check  core_sim_paths_agree {
    core_check_paths tt [core_sim_all]
} {}

# ------------------------------------------------------------------------------
# Runs of the characterisation
# ------------------------------------------------------------------------------

# The reader sees the output, the command is kept, and a failed run fails
# after it was read
check  core_signoff_reads {
    set commands {}
    set value [core_signoff {echo hello} 0 probe {string toupper [string trim $text]}]
    list $value $commands
} {HELLO {{echo hello}}}
check  core_signoff_schematic {
    set commands {}
    core_signoff {echo} 1 probe {string trim $text}
} {--schematic}
fails  core_signoff_failed {
    set commands {}
    core_signoff {sh -c {echo partial; exit 1}} 0 probe {string trim $text}
} {NONE} {*signoff sim of probe failed*partial*}
fails  core_signoff_reader_first {
    set commands {}
    core_signoff {sh -c {echo partial; exit 1}} 0 probe {error "core: no run at tt"}
} {NONE} {core: no run at tt}
