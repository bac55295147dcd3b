# ==============================================================================
# sizing.test.tcl   sizing script inputs, model and committed sizes
# ==============================================================================

source [file join $root measure tones.tcl]
source [file join $root sizing size.tcl]
source [file join $root char filter_core.tcl]

set sizing_folder [file join $root build tests sizing]
file delete -force $sizing_folder
file mkdir $sizing_folder

# Copy of a committed input with some text replaced, in build/tests/sizing
proc sizing_copy {name source map} {
    global root sizing_folder
    set handle [open [file join $root $source] r]
    set text [read $handle]
    close $handle
    set path [file join $sizing_folder $name]
    set handle [open $path w]
    puts -nonewline $handle [string map $map $text]
    close $handle
    return $path
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

check  sizing_limits {
    set inputs [sizing::read_inputs]
    list [dict get $inputs q.min] [dict get $inputs q.fo_mhz] [dict get $inputs fo_low.max] \
        [dict get $inputs fo_high.min] [dict get $inputs centre_offset.max] \
        [dict get $inputs phase_gap.min] [sizing::rows $inputs]
} {40.0 400.0 300.0 500.0 1.0 0.0 {{insertion_loss_300 il_db max 4.0 300.0} {insertion_loss_400 il_db max 4.0 400.0} {insertion_loss_500 il_db max 4.0 500.0} {rejection_300 rej_db min 15.0 300.0} {rejection_400 rej_db min 15.0 400.0} {rejection_500 rej_db min 15.0 500.0}}}

# Copy of the leaf table with the row of one corner passed through a script
proc sizing_leaf_copy {name corner script} {
    global root sizing_folder
    set handle [open [file join $root doc leaf_char.rst] r]
    set lines [split [read $handle] \n]
    close $handle
    set out {}
    foreach line $lines {
        if {[regexp "^$corner +\\d" $line]} {
            lappend out {*}[apply [list line $script] $line]
        } else {
            lappend out $line
        }
    }
    set path [file join $sizing_folder $name]
    set handle [open $path w]
    puts -nonewline $handle [join $out \n]
    close $handle
    return $path
}

# Figures in SI units: 800.36 Ohm, 8.767 pF, 241.99 fF and 47.58 fC at tt
check  sizing_inputs_units {
    set tt [dict get [sizing::read_inputs] tt]
    list [within [dict get $tt r] 800.36 1e-9] [within [dict get $tt c] 8.767e-12 1e-9] \
        [within [dict get $tt cx] 241.99e-15 1e-9] [within [dict get $tt charge] 47.58e-15 1e-9]
} {1 1 1 1}
fails  sizing_leaf_missing {
    sizing::read_inputs leaf [file join $sizing_folder none.rst]
} {NONE} {*no leaf at*}
fails  sizing_crossing_garbled {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list [string map {57.208 57.2.8} $line]}]
} {NONE} {*Ron (Ohm) at ss_hot_bcs*is '57.2.8', not a number*}
fails  sizing_crossing_missing {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ff_cold_wcs {return {}}]
} {NONE} {*has no Ron (Ohm) at ff_cold_wcs*}
fails  sizing_crossing_twice {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list $line $line}]
} {NONE} {*two rows for ss_hot_bcs*}
fails  sizing_crossing_share_whole {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list [string map {0.3448 1.0000} $line]}]
} {NONE} {*Edge share at ss_hot_bcs is 1.0, not under 1*}
fails  sizing_crossing_negative {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list [string map {57.208 -5.208} $line]}]
} {NONE} {*Ron (Ohm) at ss_hot_bcs is -5.208, not positive*}
fails  sizing_crossing_zero {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list [string map {43.34 0.000} $line]}]
} {NONE} {*Gate (fC) at ss_hot_bcs is 0.0, not positive*}
check  sizing_crossing_share_under {
    set inputs [sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list [string map {0.3448 0.9999} $line]}]]
    dict get $inputs ss_hot_bcs share
} 0.9999

# Ron moved one place into the gap before its column, Cx run one digit past
# the last column, and a row without its Cx
fails  sizing_crossing_between_columns {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list [string map {{ss_hot_bcs   57.208} {ss_hot_bcs  57.208 }} $line]}]
} {NONE} {*leaf table of*has text outside its columns in the row of ss_hot_bcs*}
fails  sizing_crossing_past_columns {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list [string map {246.41 246.4133} $line]}]
} {NONE} {*leaf table of*has text outside its columns in the row of ss_hot_bcs*}
fails  sizing_crossing_short_row {
    sizing::read_inputs leaf [sizing_leaf_copy leaf.rst ss_hot_bcs {list [regsub {\s+\S+$} $line {}]}]
} {NONE} {*Cx (fF) at ss_hot_bcs*is '', not a number*}
fails  sizing_leaf_truncated {
    set path [sizing_copy leaf.rst doc/leaf_char.rst {}]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string range $text 0 [string last "ff_cold_wcs  " $text]-1]
    close $handle
    sizing::read_inputs leaf $path
} {NONE} {*leaf table of*ends without its closing rule*}
fails  sizing_leaf_no_column {
    sizing::read_inputs leaf [sizing_copy leaf.rst doc/leaf_char.rst {"Edge share" "Edge sharp"}]
} {NONE} {*has no leaf table with columns Corner, Ron (Ohm), Edge share*}
fails  sizing_limits_no_q {
    sizing::read_inputs limits [sizing_copy limits.toml signoff/npath_bpf.limits.toml {{name   = "q"} {name   = "qq"}}]
} {NONE} {*has no min for row q*}
fails  sizing_limits_no_rejection {
    sizing::read_inputs limits [sizing_copy limits.toml signoff/npath_bpf.limits.toml {{"rejection_} {"reject_}}]
} {NONE} {*has no rejection rows*}
fails  sizing_switch_garbled {
    sizing::read_inputs switch [sizing_copy switch.spice schematic/sw_nmos.spice {w=30u w=3x0u}]
} {NONE} {*switch width in*is '3x0', not a number*}
fails  sizing_unknown_input {sizing::read_inputs noinput x} {NONE} {*unknown input noinput*}

# ------------------------------------------------------------------------------
# Switched-RC model against hand values
# ------------------------------------------------------------------------------

set sizing_pi [expr {acos(-1)}]

# With Ron and Cx near zero and C large, each path holds the mean of VIN
# over its window of width d = T/N - gap, X is VIN during the gaps, and the
# gain at the clock is N d sinc^2(pi d / T) + (1 - N d / T): 0.9496412 with no
# gap, and 0.9606623 with 20 ps at 500 MHz.
foreach {sizing_gap sizing_hand} {0 0.9496412 20e-12 0.9606623} {
    check  sizing_model_peak_[expr {round($sizing_gap * 1e12)}] [list \
        within [sizing::size 500.0 1e-3 1e-9 1e-18 500e6 500e6 $sizing_gap] $sizing_hand 1e-5] 1
}

# Far from the clock, at 1.5 Fo, only Ron / (R + Ron) of VIN is left while a
# switch is on and all of it during the gaps: 50 / 550 = 0.0909091 with no
# gap, and 0.92 x 0.0909091 + 0.08 = 0.1636364 with 20 ps at 500 MHz.
foreach {sizing_gap sizing_hand} {0 0.0909091 20e-12 0.1636364} {
    check  sizing_model_floor_[expr {round($sizing_gap * 1e12)}] [list \
        within [sizing::size 500.0 50.0 1e-9 1e-18 500e6 750e6 $sizing_gap] $sizing_hand 1e-4] 1
}

# Cx pulls the centre down by about Fo Cx sin(45 deg) / (2 pi C):
# 0.7071068 x 0.4 pF / (2 pi 13.5 pF) = 0.333450 %, which the switched
# model gives within 10%.
check  sizing_model_pull {
    set offset [dict get [sizing::response 500.0 1e-3 13.5e-12 0.4e-12 400e6 0] offset_pct]
    within $offset -0.333450 0.10
} 1

# Q is pi N R C Fo and tau N (R + Rsource + Ron) C in the first-order model
check  sizing_analytic_q {
    within [dict get [sizing::analytic 500.0 0.0 13.5e-12 0.0 400e6] q] \
        [expr {$sizing_pi * 8 * 500 * 13.5e-12 * 400e6}] 1e-9
} 1
check  sizing_analytic_tau {
    within [dict get [sizing::analytic 500.0 50.0 12.5e-12 0.3e-12 400e6] tau_ns] 60.0 1e-9
} 1

# Node-X loss at R 500 Ohm, Ron 50 Ohm, 12.5 pF, 0.3 pF at X and 400 MHz.
# The paths take 1 / (8 x 550 Ohm) = 227.273 uS and X loses
# Fo Cx (1 - cos 45 deg) = 35.147 uS, together 262.420 uS. Q is
# pi C Fo / 262.420 uS = 59.8581, the band 262.420 uS / (pi C) = 6.68247 MHz,
# and the centre Fo - Fo Cx sin 45 deg / (2 pi C) = 400 - 1.08038 MHz.
check  sizing_analytic_cx {
    set figures [sizing::analytic 500.0 50.0 12.5e-12 0.3e-12 400e6]
    list [within [dict get $figures q] 59.8581 1e-5] [within [dict get $figures bw_mhz] 6.68247 1e-5] \
        [within [dict get $figures centre_hz] 398.91962e6 1e-8]
} {1 1 1}

# The far tones sit at Fo + 50 MHz and one bin inside Fo - 50 MHz, on the
# 2.5 MHz grid of 200 periods at 500 MHz, and the lesser side counts
check  sizing_response_far_tones {
    set figures [sizing::response 800.0 60.0 8e-12 250e-15 500e6 20e-12]
    lassign [sizing::peak 800.0 60.0 8e-12 250e-15 500e6 20e-12] centre top
    set upper [expr {20 * log10($top / [sizing::size 800.0 60.0 8e-12 250e-15 500e6 550e6 20e-12])}]
    set lower [expr {20 * log10($top / [sizing::size 800.0 60.0 8e-12 250e-15 500e6 452.5e6 20e-12])}]
    list [within [dict get $figures rej_upper_db] $upper 1e-9] \
        [within [dict get $figures rej_lower_db] $lower 1e-9] \
        [within [dict get $figures rej_db] [expr {min($upper, $lower)}] 1e-9]
} {1 1 1}

# At 333 MHz the window holds 133 periods, so the bin is 333/133 MHz and the
# far tones sit 20 bins above and 19 bins below Fo
check  sizing_response_far_grid {
    set fo 333e6
    set figures [sizing::response 800.0 60.0 8e-12 250e-15 $fo 20e-12]
    lassign [sizing::peak 800.0 60.0 8e-12 250e-15 $fo 20e-12] centre top
    set upper [sizing::size 800.0 60.0 8e-12 250e-15 $fo [expr {$fo + 20 * $fo / 133}] 20e-12]
    set lower [sizing::size 800.0 60.0 8e-12 250e-15 $fo [expr {$fo - 19 * $fo / 133}] 20e-12]
    list [within [dict get $figures rej_upper_db] [expr {20 * log10($top / $upper)}] 1e-9] \
        [within [dict get $figures rej_lower_db] [expr {20 * log10($top / $lower)}] 1e-9]
} {1 1}

# The lesser rejection counts on either side: below Fo with 250 fF at X and
# 20 ps (18.05 dB against 18.76 dB), above it with 10 fF and no gap
# (20.41 dB against 20.66 dB)
check  sizing_response_worst_side_both_orders {
    set sides {}
    foreach {cx gap} {250e-15 20e-12 10e-15 0} {
        set figures [sizing::response 800.0 60.0 8e-12 $cx 500e6 $gap]
        set above [dict get $figures rej_upper_db]
        set below [dict get $figures rej_lower_db]
        lappend sides [expr {$above < $below ? "above" : "below"}] \
            [within [dict get $figures rej_db] [expr {min($above, $below)}] 1e-9]
    }
    set sides
} {below 1 above 1}

# The peak found lies above the gain a tenth of a band either side of it
# and at the first-order centre
check  sizing_peak_is_top {
    lassign [sizing::peak 800.0 60.0 8e-12 250e-15 500e6 20e-12] centre top
    set first [sizing::analytic 800.0 60.0 8e-12 250e-15 500e6]
    set step [expr {[dict get $first bw_mhz] * 1e5}]
    set around {}
    foreach f [list [expr {$centre - $step}] [expr {$centre + $step}] [dict get $first centre_hz]] {
        lappend around [expr {$top >= [sizing::size 800.0 60.0 8e-12 250e-15 500e6 $f 20e-12]}]
    }
    set around
} {1 1 1}
fails  sizing_model_gap_too_wide {
    sizing::lptv 500.0 50.0 8e-12 250e-15 500e6 500e6 250e-12
} {NONE} {*leaves no on-time at 500.0 MHz*}

# ------------------------------------------------------------------------------
# Switched-RC model against a second simulation
# ------------------------------------------------------------------------------

# The tones bench on a core of linear switches (Ron 60 Ohm, R 800 Ohm, 8 pF,
# 150 fF at X besides the 100 fF of the port) with 1 ps edges, so that the
# switches turn where the bench times the phases. Loss and rejection agree
# within 0.05 dB and the centre within 0.005% of Fo, with no gap and with
# 20 ps, and the cost of the gap in rejection within 10%.
proc sizing_linear_run {gap} {
    global root sizing_folder
    set lines [list "* run.sp   linear core at 500 MHz" \
        ".include [file join $root tests cases sizing linear_core.sp]" \
        ".include [file join $root benches tones.sp]"]
    foreach {name value} [list vdd 1.2 fo_mhz 500 r_ohm 800 c_pf 8 ron_ohm 60 cx_ff 150 \
            edge 1p gap $gap window_ns 400 settle_ns 400 sweep 0] {
        lappend lines [format ".param %-10s = %s" $name $value]
    }
    lappend lines ".end"
    tones::simulate [file join $sizing_folder linear_$gap] [join $lines \n]\n 500
}

set sizing_linear {}
foreach sizing_gap {0 20} {
    dict set sizing_linear $sizing_gap [list [sizing_linear_run ${sizing_gap}p] \
        [sizing::response 800.0 60.0 8e-12 250e-15 500e6 [expr {$sizing_gap * 1e-12}]]]
    check  sizing_linear_$sizing_gap {
        lassign [dict get $sizing_linear $sizing_gap] bench model
        list [expr {abs([dict get $bench il_db] - [dict get $model il_db]) < 0.05}] \
            [expr {abs([dict get $bench rej_upper_db] - [dict get $model rej_upper_db]) < 0.05}] \
            [expr {abs([dict get $bench rej_lower_db] - [dict get $model rej_lower_db]) < 0.05}] \
            [expr {abs([dict get $bench offset_pct] - abs([dict get $model offset_pct])) < 0.005}]
    } {1 1 1 1}
}
check  sizing_linear_gap_cost {
    foreach gap {0 20} {
        lassign [dict get $sizing_linear $gap] bench model
        set simulated_rej($gap) [dict get $bench rej_db]
        set model_rej($gap) [dict get $model rej_db]
    }
    within [expr {$model_rej(0) - $model_rej(20)}] [expr {$simulated_rej(0) - $simulated_rej(20)}] 0.10
} 1

# ------------------------------------------------------------------------------
# Margins and choice
# ------------------------------------------------------------------------------

set sizing_inputs [sizing::read_inputs]

# The crossing of ss transistors with bcs passives sets the rejection margin.
# With its figures and those of tt exchanged, tt does, by the same margin.
check  sizing_worst_rejection_both_orders {
    set swapped $sizing_inputs
    dict set swapped tt [dict get $sizing_inputs ss_hot_bcs]
    dict set swapped ss_hot_bcs [dict get $sizing_inputs tt]
    set first [dict get [sizing::margins $sizing_inputs 800.0 8.76e-12 30.0] rejection]
    set second [dict get [sizing::margins $swapped 800.0 8.76e-12 30.0] rejection]
    list [dict get $first corner] [dict get $second corner] [dict get $first gap_ps] \
        [expr {[dict get $first margin] < [dict get [sizing::margins $sizing_inputs 800.0 8.76e-12 30.0] loss margin]}]
} {ss_hot_bcs tt 20.0 1}

# ff_cold has the greatest centre offset, and tt once their figures are
# exchanged
check  sizing_greatest_offset_both_orders {
    set swapped $sizing_inputs
    dict set swapped tt [dict get $sizing_inputs ff_cold]
    dict set swapped ff_cold [dict get $sizing_inputs tt]
    list [dict get [sizing::margins $sizing_inputs 800.0 8.76e-12 30.0] offset corner] \
        [dict get [sizing::margins $swapped 800.0 8.76e-12 30.0] offset corner]
} {ff_cold tt}

# Loss is taken at the least gap and sets its margin at the crossing of ff
# transistors with wcs passives
check  sizing_worst_loss {
    set worst [dict get [sizing::margins $sizing_inputs 800.0 8.76e-12 30.0] loss]
    list [dict get $worst corner] [dict get $worst gap_ps] [dict get $worst fo_mhz]
} {ff_cold_wcs 0.0 500.0}

# margin_db of 1 dB, just past it on both sides, and the offset row
check  sizing_admits_under {sizing::admits {0.999 800 30 8e-12 {offset {value 0.4}}} 1.0} 0
check  sizing_admits_over  {sizing::admits {1.001 800 30 8e-12 {offset {value 0.4}}} 1.0} 1
check  sizing_admits_offset {sizing::admits {1.5 800 30 8e-12 {offset {value 1.001}}} 1.0} 0

# {margin r width c worst}
check  sizing_choose_best_first  {lrange [sizing::choose {{1.9 400 40 16e-12 {}} {1.5 500 30 12e-12 {}}}] 0 3} {1.9 400 40 16e-12}
check  sizing_choose_best_second {lrange [sizing::choose {{1.5 500 30 12e-12 {}} {1.9 400 40 16e-12 {}}}] 0 3} {1.9 400 40 16e-12}
check  sizing_choose_tie_first   {lrange [sizing::choose {{1.9 400 40 16e-12 {}} {1.65 500 30 12e-12 {}}}] 0 3} {1.65 500 30 12e-12}
check  sizing_choose_tie_second  {lrange [sizing::choose {{1.65 500 30 12e-12 {}} {1.9 400 40 16e-12 {}}}] 0 3} {1.65 500 30 12e-12}
check  sizing_choose_tie_past    {lrange [sizing::choose {{1.9 400 40 16e-12 {}} {1.6499 500 30 12e-12 {}}}] 0 3} {1.9 400 40 16e-12}

# C meets the Q row times its margin exactly at the corner of least R*C and
# at least at every other, with the figures of tt and ff_cold either way
proc sizing_q_spread {inputs r width} {
    set c [sizing::least_c $inputs $r $width]
    set qs {}
    foreach corner $sizing::corners {
        lassign [sizing::corner $inputs $corner $r $c $width] resistance ron capacitance cx
        lappend qs [dict get [sizing::analytic $resistance $ron $capacitance $cx 400e6] q]
    }
    list [within [tcl::mathfunc::min {*}$qs] 48.0 1e-9] [lindex [lsort -real $qs] 0]
}
check  sizing_least_c_corner {
    set swapped $sizing_inputs
    dict set swapped tt [dict get $sizing_inputs ff_cold]
    dict set swapped ff_cold [dict get $sizing_inputs tt]
    list [lindex [sizing_q_spread $sizing_inputs 800 30] 0] [lindex [sizing_q_spread $swapped 800 30] 0]
} {1 1}

check  sizing_most_c {
    lassign [dict get $sizing_inputs unit] width length
    within [sizing::most_c $sizing_inputs] [expr {2 * [dict get $sizing_inputs tt unit_c] * 1e-12 / ($width * $length) * 5625}] 1e-9
} 1
fails  sizing_no_design {
    set inputs $sizing_inputs
    dict set inputs unit {600.0 750.0}
    sizing::search $inputs
} {NONE} {*no design of the grids keeps 1.0 dB of margin within the MIM area limit*}

# Designs of R 800 Ohm and W 30 um alone, with the MIM unit lengthened so
# that the area limit allows the given share of the C that design needs
proc sizing_capped {share} {
    global sizing_inputs
    set inputs $sizing_inputs
    lassign [dict get $inputs unit] width length
    set ratio [expr {[sizing::most_c $inputs] / ([sizing::least_c $inputs 800 30] * $share)}]
    dict set inputs unit [list $width [expr {$length * $ratio}]]
    set grids [list $sizing::r_grid $sizing::w_grid]
    set sizing::r_grid {800}
    set sizing::w_grid {30}
    try {
        sizing::designs $inputs
    } finally {
        lassign $grids sizing::r_grid sizing::w_grid
    }
}

# C 0.1% above the largest C of the MIM area limit and 0.1% below it
check  sizing_mim_cap_over  {llength [sizing_capped 0.999]} 0
check  sizing_mim_cap_under {lrange [lindex [sizing_capped 1.001] 0] 1 2} {800 30}

# Gate drive: 8 switches of 30 um, 52.41 fC at ff_cold, 500 MHz: 0.2096 mA.
# MIM area: 8 paths of 8.762 pF at 6.7762 pF per 4,500 um2: 46,551 um2.
check  sizing_drive_hand {
    within [sizing::gate_drive $sizing_inputs 30.0] [expr {8 * 52.41e-15 * 500e6}] 1e-3
} 1
check  sizing_drive_greatest_first {
    set inputs $sizing_inputs
    dict set inputs tt charge 60e-15
    within [sizing::gate_drive $inputs 30.0] [expr {8 * 60e-15 * 500e6}] 1e-9
} 1
check  sizing_drive_greatest_last {
    set inputs $sizing_inputs
    dict set inputs ff_cold_wcs charge 60e-15
    within [sizing::gate_drive $inputs 30.0] [expr {8 * 60e-15 * 500e6}] 1e-9
} 1
check  sizing_area_hand {
    within [sizing::mim_area $sizing_inputs 8.762e-12] [expr {8 * 8.762 / 6.7762 * 4500}] 1e-9
} 1

# ------------------------------------------------------------------------------
# Committed sizes and report against the sizing
# ------------------------------------------------------------------------------

set sizing_result [sizing::search $sizing_inputs]
set sizing_design [dict get $sizing_result chosen]
set sizing_core [file join $root doc filter_core.rst]

check  sizing_switch_width {
    lindex [dict get [core_size_values] switch] 0
} [format %g [dict get $sizing_design width]]
check  sizing_r_drawn {
    set drawn [dict get [sizing::read_table $sizing_core resistance {Corner {R (Ohm)}}] tt {R (Ohm)}]
    within $drawn [dict get $sizing_design r] 0.02
} 1
check  sizing_c_drawn {
    set drawn [dict get [sizing::read_table $sizing_core path {Corner {C mean (pF)}}] tt {C mean (pF)}]
    within [expr {$drawn * 1e-12}] [dict get $sizing_design c] 0.02
} 1

# The chosen design keeps margin_db, and its margins are those printed
check  sizing_margin_kept {
    expr {[dict get $sizing_design margin] >= $sizing::margin_db}
} 1
check  sizing_report_lines {
    set text [sizing::report $sizing_inputs $sizing_result]
    set worst [dict get $sizing_design worst]
    set found {}
    foreach kind {loss rejection} {
        set held [dict get $worst $kind]
        lappend found [regexp [format {Least %s margin %.2f dB, at %s and 500 MHz with a gap of %g ps} \
            $kind [dict get $held margin] [dict get $held corner] [dict get $held gap_ps]] $text]
    }
    lappend found [regexp -line [format {^chosen +%.1f +%.3f +%.1f +%.2f } [dict get $sizing_design r] \
        [expr {[dict get $sizing_design c] * 1e12}] [dict get $sizing_design width] \
        [dict get $sizing_design margin]] $text]
    lappend found [regexp -line {^ss_hot_bcs .*$} $text] [regexp -line {^ff_cold_wcs .*$} $text]
} {1 1 1 1 1}

# Fields of the rows of a report table under its header line
proc sizing_report_rows {text header count} {
    set lines [split $text \n]
    set at [lsearch -regexp $lines $header]
    if {$at < 0} {
        error "sizing: the report has no table under $header"
    }
    lmap line [lrange $lines $at+1 $at+$count] {
        regexp -all -inline {\S+} $line
    }
}

# Every corner row holds R, Ron, C, Cx and the gap of its own corner for the
# chosen design, the band at 500 MHz, tau, and Q at 300, 400 and 500 MHz
check  sizing_report_corners {
    set rows [sizing_report_rows [sizing::report $sizing_inputs $sizing_result] {^Corner +R_Ohm } 5]
    set wrong {}
    foreach corner $sizing::corners row $rows {
        lassign [sizing::corner $sizing_inputs $corner [dict get $sizing_design r] \
            [dict get $sizing_design c] [dict get $sizing_design width]] resistance ron capacitance cx gap
        set expected [list $corner [format %.1f $resistance] [format %.2f $ron] \
            [format %.3f [expr {$capacitance * 1e12}]] [format %.1f [expr {$cx * 1e15}]] \
            [format %.1f [expr {$gap * 1e12}]]]
        set figures [sizing::analytic $resistance $ron $capacitance $cx 500e6]
        lappend expected [format %.2f [dict get $figures bw_mhz]] [format %.1f [dict get $figures tau_ns]]
        foreach fo {300e6 400e6 500e6} {
            lappend expected [format %.1f [dict get [sizing::analytic $resistance $ron $capacitance $cx $fo] q]]
        }
        if {$row ne $expected} {
            lappend wrong $row
        }
    }
    set wrong
} {}

# With the phase_gap row at 10 ps, loss and offset are those of the model
# at 10 ps and the rejections above and below Fo those at the designed 20 ps
check  sizing_report_model {
    set inputs $sizing_inputs
    dict set inputs phase_gap.min 10.0
    set text [sizing::report $inputs $sizing_result]
    set wrong [expr {[regexp {loss and offset with a gap of 10 ps, +rejection with 20 ps} $text] ? {} : {title}}]
    foreach corner $sizing::corners row [sizing_report_rows $text {^Corner +Loss_dB } 5] {
        set figures {}
        foreach gap {10.0 20.0} {
            lassign [sizing::corner $inputs $corner [dict get $sizing_design r] \
                [dict get $sizing_design c] [dict get $sizing_design width] $gap] resistance ron capacitance cx edges
            dict set figures $gap [sizing::response $resistance $ron $capacitance $cx 500e6 $edges]
        }
        set expected [list $corner [format %.2f [dict get $figures 10.0 il_db]] \
            [format %.2f [dict get $figures 20.0 rej_upper_db]] [format %.2f [dict get $figures 20.0 rej_lower_db]] \
            [format %.3f [dict get $figures 10.0 offset_pct]]]
        if {$row ne $expected} {
            lappend wrong $row
        }
    }
    set wrong
} {}

# The design table holds the chosen design, the runner-up and the widest of
# the search, and none when there is no runner-up
proc sizing_design_row {name entry} {
    list $name [format %.1f [dict get $entry r]] [format %.3f [expr {[dict get $entry c] * 1e12}]] \
        [format %.1f [dict get $entry width]] [format %.2f [dict get $entry margin]] \
        [format %.3f [expr {[dict get $entry drive] * 1e3}]] [format %.0f [dict get $entry area]]
}
check  sizing_report_designs {
    set rows [sizing_report_rows [sizing::report $sizing_inputs $sizing_result] {^Design +R_Ohm } 3]
    set expected {}
    foreach name {chosen runner-up widest} key {chosen runner_up widest} {
        lappend expected [sizing_design_row $name [dict get $sizing_result $key]]
    }
    expr {$rows eq $expected}
} 1
check  sizing_report_no_runner_up {
    set result $sizing_result
    dict set result runner_up {}
    set rows [sizing_report_rows [sizing::report $sizing_inputs $result] {^Design +R_Ohm } 3]
    list [lindex $rows 1] [expr {[lindex $rows 2] eq [sizing_design_row widest [dict get $result widest]]}]
} {{runner-up none} 1}

# The tones bench settles for 5 tau of ss_hot at least
check  sizing_settle {
    lassign [sizing::corner $sizing_inputs ss_hot [dict get $sizing_design r] \
        [dict get $sizing_design c] [dict get $sizing_design width]] resistance ron capacitance cx
    set tau [dict get [sizing::analytic $resistance $ron $capacitance $cx 400e6] tau_ns]
    set handle [open [file join $root benches tones.sp] r]
    regexp -line {^\.param settle_ns\s*=\s*(\S+)} [read $handle] - settle
    close $handle
    expr {$settle >= 5 * $tau}
} 1

# ------------------------------------------------------------------------------
# Gap allowance against the extracted core
# ------------------------------------------------------------------------------

# The gap runs of bench tones_core at ss_hot_bcs and 500 MHz on the drawn
# core (filter_core characterisation, section 8) against the model of the
# same core: the rejection with the designed gap within 0.3 dB, and its cost
# from no gap within 25%, which a gap or edge term off by a factor of 2 misses.
proc sizing_gap_runs {} {
    global sizing_core
    sizing::read_table $sizing_core gap {{Gap (ps)} {Loss (dB)} {Model (dB)} Q {Rejection (dB)}}
}
proc sizing_gap_model {gap} {
    global sizing_inputs
    lassign [sizing::corner $sizing_inputs ss_hot_bcs [dict get $sizing_inputs tt r] \
        [dict get $sizing_inputs tt c] [dict get $sizing_inputs width] $gap] r ron c cx edges
    dict get [sizing::response $r $ron $c $cx 500e6 $edges] rej_db
}
check  sizing_gap_rejection {
    set runs [sizing_gap_runs]
    expr {abs([dict get $runs 20 {Rejection (dB)}] - [sizing_gap_model 20.0]) < 0.3}
} 1
check  sizing_gap_cost {
    set runs [sizing_gap_runs]
    set measured [expr {[dict get $runs 0 {Rejection (dB)}] - [dict get $runs 20 {Rejection (dB)}]}]
    within [expr {[sizing_gap_model 0.0] - [sizing_gap_model 20.0]}] $measured 0.25
} 1

# ------------------------------------------------------------------------------
# Design review R1 against the tones bench
# ------------------------------------------------------------------------------

# The first plan's core: R = 1.5 kOhm, 4.5 pF, eight kit switches of 10 um,
# and 140 fF at node X, at ss_hot and 500 MHz. The sizing model, with Ron
# and the edge share of the characterised switch, must give the loss and
# rejection of the tones bench on this schematic within 0.5 dB.
set sizing_r1_core [file join $root tests cases sizing r1_core.sp]
set sizing_models  [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc sizing_r1_deck {bench settings} {
    global sizing_r1_core sizing_models
    set lines [list "* run.sp   review case R1 at ss_hot" \
        ".lib [file join $sizing_models cornerMOSlv.lib] mos_ss" \
        ".temp 125" \
        ".include $sizing_r1_core" \
        ".include $bench"]
    dict for {name value} $settings {
        lappend lines [format ".param %-10s = %s" $name $value]
    }
    lappend lines ".end"
    return [join $lines \n]\n
}

# Cx of the switches alone from the core bench, then the tones bench with
# the rest of the 140 fF added
proc sizing_r1 {} {
    global root sizing_folder
    set log [tones::ngspice [file join $sizing_folder r1_cx] \
        [sizing_r1_deck [file join $root benches filter_core.sp] {vdd 1.14 cx_extra 0}]]
    if {![regexp -line {^cx_ff = (\S+)} $log - switches]} {
        error "sizing: no cx_ff in the R1 core run"
    }
    set extra [expr {max(0.0, 40.0 - $switches)}]
    set figures [tones::simulate [file join $sizing_folder r1_tones] \
        [sizing_r1_deck [file join $root benches tones.sp] \
            [list vdd 1.14 fo_mhz 500 cx_extra ${extra}f settle_ns 400 window_ns 400 sweep 0]] 500]

    set inputs [sizing::read_inputs]
    set ron [expr {[dict get $inputs ss_hot ron] * [dict get $inputs width] / 10.0}]
    set cx [expr {(100.0 + $switches + $extra) * 1e-15}]
    set edges [expr {2 * [dict get $inputs ss_hot share] * 30e-12}]
    set model [sizing::response 1500.0 $ron 4.5e-12 $cx 500e6 $edges]
    list $figures $model $switches
}

set sizing_r1_result [sizing_r1]
check  sizing_r1_loss {
    lassign $sizing_r1_result figures model
    expr {abs([dict get $figures il_db] - [dict get $model il_db]) < 0.5}
} 1
check  sizing_r1_rejection {
    lassign $sizing_r1_result figures model
    expr {abs([dict get $figures rej_db] - [dict get $model rej_db]) < 0.5}
} 1
