# ==============================================================================
# q_formula.test.tcl   ideal-core Q against pi N R C Fo
# ==============================================================================

source [file join $root measure tones.tcl]
source [file join $root sizing size.tcl]

set q_formula_deck   [file join $root benches q_ideal.sp]
set q_formula_tones  [file join $root benches tones.sp]
set q_formula_source 50.0

# Measured Q within 20% of the formula, 20% excluded
proc q_formula_agrees {measured expected} {
    within $measured $expected 0.20
}

# ------------------------------------------------------------------------------
# Tolerance
# ------------------------------------------------------------------------------

check  q_formula_above_past   {q_formula_agrees 60.006 50.0} 0
check  q_formula_above_inside {q_formula_agrees 59.994 50.0} 1
check  q_formula_below_past   {q_formula_agrees 39.994 50.0} 0
check  q_formula_below_inside {q_formula_agrees 40.006 50.0} 1

# ------------------------------------------------------------------------------
# Sized design and the formula
# ------------------------------------------------------------------------------

# On-resistance of the ideal switch, read from the deck
proc q_formula_ron {} {
    global q_formula_deck
    set handle [open $q_formula_deck r]
    set text [read $handle]
    close $handle
    if {![regexp -nocase {\mron=([0-9.]+(?:e[-+]?[0-9]+)?)\s} $text - ron]} {
        error "q_formula: no ron in [file tail $q_formula_deck]"
    }
    return $ron
}

proc q_formula_design {} {
    dict get [sizing::search [sizing::read_inputs]] chosen
}

# The gains are taken against vin at the pin, so the 50 Ohm source does not
# widen the band. Only R and the switch set Q.
proc q_formula_expected {design fo_mhz} {
    set r [expr {[dict get $design r] + [q_formula_ron]}]
    expr {acos(-1) * $sizing::paths * $r * [dict get $design c] * $fo_mhz * 1e6}
}

# ------------------------------------------------------------------------------
# Tones bench on the ideal core
# ------------------------------------------------------------------------------

# ngspice keeps the last definition of a parameter, so the values of the run
# follow the included decks and replace the defaults of benches/tones.sp.
proc q_formula_deck_text {fo_mhz r c} {
    global q_formula_deck q_formula_tones q_formula_source

    # The capacitors start at their DC level, but the tones still build up
    # with N (R + Rsource + Ron) C, about 60 ns. Five of these move Q by less
    # than 0.1%.
    set tau [expr {$sizing::paths * ($r + $q_formula_source + [q_formula_ron]) * $c}]
    set settle_ns [expr {ceil(5 * $tau * 1e9)}]

    set lines [list \
        "* run.sp   ideal filter core at $fo_mhz MHz" \
        ".include \"$q_formula_deck\"" \
        ".include \"$q_formula_tones\"" \
        "" \
        [format ".param %-10s = %s" vdd       1.2] \
        [format ".param %-10s = %s" fo_mhz    $fo_mhz] \
        [format ".param %-10s = %s" r_ohm     $r] \
        [format ".param %-10s = %s" c_pf      [expr {$c * 1e12}]] \
        [format ".param %-10s = %s" rsource   $q_formula_source] \
        [format ".param %-10s = %s" window_ns 400] \
        [format ".param %-10s = %s" settle_ns $settle_ns] \
        [format ".param %-10s = %s" sweep     0] \
        ".end"]
    return [join $lines \n]\n
}

# Figures of one run in build/tests/q_formula/FO
proc q_formula_run {fo_mhz design} {
    global root
    set text [q_formula_deck_text $fo_mhz [dict get $design r] [dict get $design c]]
    tones::simulate [file join $root build tests q_formula $fo_mhz] $text $fo_mhz
}

proc q_formula_at {fo_mhz} {
    set design [q_formula_design]
    set figures [q_formula_run $fo_mhz $design]
    if {![dict exists $figures q]} {
        error "q_formula: no Q at $fo_mhz MHz"
    }
    set measured [dict get $figures q]
    set expected [q_formula_expected $design $fo_mhz]
    if {![q_formula_agrees $measured $expected]} {
        error [format "q_formula: Q of %.2f at %s MHz against %.2f from the formula" \
            $measured $fo_mhz $expected]
    }
    return 1
}

foreach q_formula_fo {300 400 500} {
    check  q_formula_ideal_$q_formula_fo {q_formula_at $q_formula_fo} 1
}
