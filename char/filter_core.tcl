# ==============================================================================
# filter_core.tcl   filter-core resistance, capacitances and area into doc/
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]

# Table, paragraph and corner helpers, and the sizing model
source [file join $root char delay.tcl]
source [file join $root sizing size.tcl]

set core_corners {tt ss_hot ff_cold}
set core_paths   {c0_pf c1_pf c2_pf c3_pf c4_pf c5_pf c6_pf c7_pf}
set core_figures [list r_ohm cx_ff cxg_ff {*}$core_paths c_mean_pf c_spread_pct]
set core_number  {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Node X of the plan: at most 140 fF with the 100 fF port load
set core_port_load_ff 100.0
set core_cx_budget_ff 140.0
set core_spread_aim   0.5

set core_tones_fos     {300 400 500}
set core_tones_figures {fo_mhz centre_mhz offset_pct il_db q rej_db rej_upper_db rej_lower_db q_err_pct}

# Crossings of slow transistors with fast passives and the reverse, and the
# gaps between phases, run on the first of them at the top of the range
set core_crossings     {ss_hot_bcs ff_cold_wcs}
set core_crossing_fos  {400 500}
set core_gaps_ps       {10 20}
set core_gap_corner    ss_hot_bcs
set core_gap_fo        500

# signoff sim prints five significant digits, so the mean and spread of the
# printed path figures can differ from the deck's by this much.
set core_mean_tolerance   1e-4
set core_spread_tolerance 0.01

# ------------------------------------------------------------------------------
# Reading signoff output
# ------------------------------------------------------------------------------

# Reads "core CORNER: name=value, ..." from signoff sim and returns a dict of
# the figures. Anything missing or unreadable is an error.
proc core_parse {corner text figures} {
    global core_number
    set found {}
    set runs 0
    foreach line [split $text \n] {
        if {![regexp {^core (\S+): (.*)$} $line - name list] || $name ne $corner} {
            continue
        }
        incr runs
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair - figure value]
                    || ![regexp $core_number $value]} {
                error "core: unreadable figure '[string trim $pair]' at $corner"
            }
            dict set found $figure $value
        }
    }
    if {$runs == 0} {
        error "core: no run at $corner"
    }
    if {$runs > 1} {
        error "core: $runs runs at $corner"
    }
    foreach figure $figures {
        if {![dict exists $found $figure]} {
            error "core: no $figure at $corner"
        }
    }
    return $found
}

# Tones runs of signoff sim output as a dict of corner, clock frequency and
# figure. Every run must be there once, whole.
proc core_tones_parse {text corners fos figures} {
    set found {}
    foreach run [char_runs tones_core $text] {
        lassign $run settings values
        set corner [dict get $settings corner]
        if {![dict exists $settings fo_mhz]} {
            error "core: a tones run at $corner has no fo_mhz"
        }
        set fo [format %g [dict get $settings fo_mhz]]
        if {[dict exists $found $corner $fo]} {
            error "core: two tones runs at $corner and $fo MHz"
        }
        dict set found $corner $fo $values
    }
    foreach corner $corners {
        foreach fo $fos {
            if {![dict exists $found $corner $fo]} {
                error "core: no tones run at $corner and $fo MHz"
            }
            foreach figure $figures {
                if {![dict exists $found $corner $fo $figure]} {
                    error "core: no $figure at $corner and $fo MHz"
                }
            }
        }
    }
    return $found
}

# Gap runs of signoff sim output at one corner and clock frequency, as a dict
# of gap in ps to figures. The run without a gap comes from the crossings.
proc core_gap_parse {text corner fo gaps figures} {
    set found {}
    foreach run [char_runs tones_core $text] {
        lassign $run settings values
        if {[dict get $settings corner] ne $corner || ![dict exists $settings gap]
                || ![dict exists $settings fo_mhz] || [dict get $settings fo_mhz] != $fo} {
            error "core: a gap run has settings '$settings', not $corner at $fo MHz with a gap"
        }
        set gap [expr {[sizing::value [dict get $settings gap] "gap of a tones run"] * 1e12}]
        set gap [format %g [expr {round($gap * 1000) / 1000.0}]]
        if {[dict exists $found $gap]} {
            error "core: two gap runs of $gap ps"
        }
        dict set found $gap $values
    }
    foreach gap $gaps {
        if {![dict exists $found [format %g $gap]]} {
            error "core: no gap run of $gap ps"
        }
        foreach figure $figures {
            if {![dict exists $found [format %g $gap] $figure]} {
                error "core: no $figure in the gap run of $gap ps"
            }
        }
    }
    return $found
}

# Side of the clock on which the fitted centres lie, in words
proc core_centre_side {tones corners fos} {
    set above {}
    foreach corner $corners {
        foreach fo $fos {
            if {[dict get $tones $corner $fo centre_mhz] > $fo} {
                lappend above "$corner at $fo MHz"
            }
        }
    }
    if {[llength $above] == 0} {
        return "the centre lies below the clock at every point"
    }
    return "the centre lies above the clock at [join $above {, }]"
}

# Runs of the tones table that miss a row of the specification, in words
proc core_tones_misses {tones corners fos specs} {
    set misses {}
    foreach corner $corners {
        foreach fo $fos {
            set figures [dict get $tones $corner $fo]
            foreach {row figure sense} [list insertion_loss_$fo il_db max \
                    rejection_$fo rej_db min centre_offset offset_pct max q q min] {
                if {![dict exists $specs $row $sense]} {
                    error "core: the limits have no $sense for $row"
                }
                if {$row eq "q" && [dict get $specs q fo_mhz] != $fo} {
                    continue
                }
                set limit [dict get $specs $row $sense]
                set value [dict get $figures $figure]
                if {($sense eq "max" && $value > $limit) || ($sense eq "min" && $value < $limit)} {
                    lappend misses "$row at $corner ([format %.4g $value])"
                }
            }
        }
    }
    return $misses
}

# Mean and spread in percent of the mean, greatest less least
proc core_spread {values} {
    global core_number
    if {[llength $values] == 0} {
        error "core: no path capacitance"
    }
    foreach value $values {
        if {![regexp $core_number $value] || $value <= 0} {
            error "core: unreadable path capacitance '$value'"
        }
    }
    set sorted [lsort -real $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set spread [expr {([lindex $sorted end] - [lindex $sorted 0]) / $mean * 100}]
    return [list $mean $spread]
}

# The deck's mean and spread against those of its eight path figures
proc core_check_paths {corner figures} {
    global core_paths core_mean_tolerance core_spread_tolerance
    set values {}
    foreach path $core_paths {
        lappend values [dict get $figures $path]
    }
    lassign [core_spread $values] mean spread
    set printed [dict get $figures c_mean_pf]
    if {abs($printed - $mean) > $core_mean_tolerance * $mean} {
        error "core: c_mean_pf=$printed at $corner, but the paths give [format %.5g $mean]"
    }
    set printed [dict get $figures c_spread_pct]
    if {abs($printed - $spread) > $core_spread_tolerance} {
        error "core: c_spread_pct=$printed at $corner, but the paths give [format %.4g $spread]"
    }
}

# filter_core.area_um2 from the report.json of signoff run --only lvs. The
# LVS item of filter_core must have passed.
proc core_area {text} {
    global core_number
    set start [string first {"lvs":} $text]
    if {$start < 0} {
        error "core: the report has no LVS check"
    }
    if {![regexp -start $start {"name":\s*"filter_core",\s*"status":\s*"(\w+)"} $text - status]} {
        error "core: the report has no LVS item for filter_core"
    }
    if {$status ne "pass"} {
        error "core: LVS of filter_core did not pass ($status)"
    }
    if {![regexp {"filter_core\.area_um2":\s*([^\s,\{\}]+)\s*[,\}]} $text - value]
            || ![regexp $core_number $value]} {
        error "core: the report has no readable filter_core.area_um2"
    }
    return $value
}

# Drawn sizes of the resistor units, switches and capacitor halves from
# their schematics: rppd and cmim as {w l} in um, switch as {w l ng}
proc core_size_values {} {
    global root
    set sizes {}
    foreach {key cell pattern} {
        rppd   res_array {\mrppd\s+w=(\S+)u\s+l=(\S+)u}
        switch sw_nmos   {\msg13_lv_nmos\s+w=(\S+)u\s+l=(\S+)u\s+ng=(\d+)}
        cmim   cap_array {\mcap_cmim\s+w=(\S+)u\s+l=(\S+)u}
    } {
        set path [file join $root schematic $cell.spice]
        set handle [open $path r]
        set text [read $handle]
        close $handle
        if {![regexp $pattern $text - width length fingers]} {
            error "core: no $key size in $path"
        }
        dict set sizes $key [list $width $length {*}[expr {$key eq "switch" ? $fingers : ""}]]
    }
    return $sizes
}

# The same in words
proc core_sizes {} {
    set words {}
    dict for {key size} [core_size_values] {
        lassign $size width length fingers
        set text "$width um by $length um"
        if {$key eq "switch"} {
            append text " in $fingers fingers"
        }
        dict set words $key $text
    }
    return $words
}

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

proc core_cx_meets {cx_ff} {
    global core_number core_port_load_ff core_cx_budget_ff
    if {![regexp $core_number $cx_ff]} {
        error "core: unreadable Cx '$cx_ff'"
    }
    expr {$cx_ff + $core_port_load_ff <= $core_cx_budget_ff}
}

proc core_spread_meets {spread} {
    global core_number core_spread_aim
    if {![regexp $core_number $spread]} {
        error "core: unreadable spread '$spread'"
    }
    expr {$spread < $core_spread_aim}
}

# Corners at which a test fails, in words
proc core_failing {results corners figure test} {
    set failing {}
    foreach corner $corners {
        if {![$test [dict get $results $corner $figure]]} {
            lappend failing $corner
        }
    }
    return $failing
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Table of tones figures at each corner and clock frequency
proc core_tones_table {tones corners fos} {
    set rows {}
    foreach corner $corners {
        foreach fo $fos {
            set figures [dict get $tones $corner $fo]
            lappend rows [list $corner $fo \
                [format %.3f [dict get $figures offset_pct]] \
                [format %.2f [dict get $figures il_db]] \
                [format %.1f [dict get $figures q]] \
                [format %.2f [dict get $figures rej_upper_db]] \
                [format %.2f [dict get $figures rej_lower_db]] \
                [format %.1f [dict get $figures q_err_pct]]]
        }
    }
    delay_table {Corner "Fo (MHz)" "Offset (%)" "Loss (dB)" Q \
        "Rej. above (dB)" "Rej. below (dB)" "Q error (%)"} $rows
}

# Corner and clock frequency of the least or greatest of a figure over
# tones runs
proc core_extreme {tones figure sense} {
    set held {}
    dict for {corner runs} $tones {
        dict for {fo figures} $runs {
            set value [dict get $figures $figure]
            if {$held eq {} || ($sense eq "min" ? $value < [lindex $held 2] : $value > [lindex $held 2])} {
                set held [list $corner $fo $value]
            }
        }
    }
    lrange $held 0 1
}

# Paragraph on the rows that a set of tones runs meets or misses
proc core_tones_verdict {tones corners fos specs what} {
    set misses [core_tones_misses $tones $corners $fos $specs]
    if {[llength $misses] == 0} {
        return [delay_paragraph "Every figure meets its row of the specification\
            $what. The clocks are ideal, so this holds the signal path alone."]
    }
    delay_paragraph "The following figures miss their rows: [join $misses {, }]."
}

proc core_report {results tones crossings gaps model specs conditions corners commit netlist area commands} {
    global core_paths core_port_load_ff core_cx_budget_ff core_spread_aim core_tones_fos
    global core_crossings core_crossing_fos core_gap_corner core_gap_fo
    set title "filter_core characterisation"
    set rule [string repeat = [string length $title]]
    set lines [list \
        ".. Generated by char/filter_core.tcl (make char); edit the generator, not this file." \
        "" $rule $title $rule ""]
    set sizes [core_sizes]
    lappend lines {*}[delay_paragraph "``filter_core`` is the signal path of\
        ``npath_bpf``. The series resistor ``res_array``, two rppd units of\
        [dict get $sizes rppd], runs from VIN to VOUT, the common node X of the\
        eight paths. Each switch of ``switch_bank`` (sg13_lv_nmos,\
        [dict get $sizes switch]) joins X to one path of ``cap_array``, which\
        holds two cap_cmim of [dict get $sizes cmim] for each path. The sizes\
        come from the sizing script, sizing/size.tcl. The figures below come\
        from signoff sim of benches ``core`` and ``tones_core`` on the $netlist\
        of commit $commit, one run per corner and clock frequency."]

    # Layout
    lappend lines "" {*}[delay_heading "1. Layout" =]
    lappend lines {*}[delay_paragraph "The capacitor array is placed on top. Its\
        sixteen halves form a 4 x 4 core, and the two halves of each path sit\
        point-symmetrically about the centre of the core, so all eight paths\
        share one centroid. A ring of four dummy MIM strips, 4 um wide and 2 um\
        from the core, surrounds it, and the strips' plates are tied to VSS.\
        Each half leaves its TopMetal1 plate on a stub into one of two channels,\
        which carry eight TopMetal1 tracks each, and dives to Metal4 under the\
        bottom strip. The bottom plates and the ring share one Metal5 VSS frame."]
    lappend lines {*}[delay_paragraph "Under the array, eight TopMetal1 collectors\
        join the two pins of each path to its switch. Every path pin runs down\
        past all collectors and every switch pin rises past all of them, and\
        every collector spans all pins, so each path carries the same length of\
        TopMetal1 and Metal4 and the same via stacks. A VSS line under the\
        lowest collector gives it the neighbour that the others have."]
    lappend lines {*}[delay_paragraph "The switch bank sits on the axis of the\
        array in a p-well isolated by nBuLay and an NWell ring tied to VDD, with\
        its own p+ tap row tied to VSS. The sources of the switches reach one\
        TopMetal1 strap, which is node X, through equal via stacks, and the\
        gates leave on Metal2 through the bottom of the ring in phase order.\
        The resistor, with a dummy unit tied to VSS at each end, lies right of\
        the bank and joins the X strap on TopMetal1. The switch sources (11 of\
        the 21 diffusion columns) face X, because both X and the path pins\
        then stack up without crossing. The drawn diffusion areas and\
        edges give about 6 fF less on node X for the drain side."]
    lappend lines {*}[delay_paragraph "The ports are listed in the following table."]
    lappend lines {*}[delay_table {Port Layer Description} {
        {VIN Metal1 "resistor input, DC at 0.30 V"}
        {VOUT TopMetal1 "node X, the output"}
        {"G0 to G7" Metal2 "switch gates on the bottom edge, G0 on the left"}
        {VDD Metal1 "NWell ring of the switch bank"}
        {VSS Metal1 "substrate taps, isolated p-well and capacitor bottom plates"}
    }] ""

    # Conditions
    lappend lines "" {*}[delay_heading "2. Measurement" =]
    lappend lines {*}[delay_paragraph "VIN and VOUT are held at 0.30 V, the\
        common-mode level of the driver, and every gate at 0 V unless stated.\
        R is the DC resistance from VIN to VOUT with VIN raised by 10 mV."]
    lappend lines {*}[delay_paragraph "Cx is the capacitance at VOUT with every\
        switch off and VIN at AC ground, taken from the imaginary part of the\
        current of a 100 MHz source at VOUT. The path capacitors hold the far side\
        of the off switches at AC ground, so Cx includes the coupling from X to\
        the paths. The share of Cx that returns through the gate drivers is\
        given apart."]
    lappend lines {*}[delay_paragraph "The capacitance of a path is read the\
        same way at 1 MHz with only its gate at VDD, less the reading with every\
        switch off. It includes the wiring of the path and the junction and\
        channel of its switch, less the coupling from X to that path, which the\
        switch shorts. At 1 MHz, omega Ron C stays below 0.005 at every corner,\
        so the switch resistance lowers the reading by less than 0.003%."]
    lappend lines {*}[char_corner_table $conditions $corners]

    # Resistance
    lappend lines "" {*}[delay_heading "3. Series resistance" =]
    lappend lines {*}[delay_paragraph "The resistance from VIN to VOUT at each\
        corner is listed in the following table."]
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [format %.1f [dict get $results $corner r_ohm]]]
    }
    lappend lines {*}[delay_table {Corner "R (Ohm)"} $rows] ""

    # Node X
    set load [format %.0f $core_port_load_ff]
    set budget [format %.0f $core_cx_budget_ff]
    lappend lines "" {*}[delay_heading "4. Capacitance of node X" =]
    lappend lines {*}[delay_paragraph "The plan (\"blotile architecture\",\
        section 1.1) budgets at most $budget fF at node X, including a port load\
        of $load fF. Cx at each corner, its share to the gates, and Cx with the\
        port load are listed in the following table."]
    set rows {}
    foreach corner $corners {
        set cx [dict get $results $corner cx_ff]
        lappend rows [list $corner [format %.1f $cx] \
            [format %.1f [dict get $results $corner cxg_ff]] \
            [format %.1f [expr {$cx + $core_port_load_ff}]]]
    }
    lappend lines {*}[delay_table {Corner "Cx (fF)" "To gates (fF)" "With load (fF)"} $rows] ""
    set failing [core_failing $results $corners cx_ff core_cx_meets]
    lappend lines {*}[delay_paragraph "The share to the gates is mostly the gate\
        overlap of the eight switches, and it scales with their width.\
        The rest is the coupling from X to the paths inside the switches and\
        their straps, the source junctions and the X strap."]
    if {[llength $failing] == 0} {
        lappend lines {*}[delay_paragraph "Cx with the port load meets the budget of\
            $budget fF at every corner."]
    } elseif {[llength $failing] == [llength $corners]} {
        lappend lines {*}[delay_paragraph "Cx with the port load exceeds the budget\
            of $budget fF at every corner."]
    } else {
        lappend lines {*}[delay_paragraph "Cx with the port load exceeds the budget\
            of $budget fF at [delay_words $failing]."]
    }

    # Paths
    set typical [lindex $corners 0]
    set figures [dict get $results $typical]
    lappend lines "" {*}[delay_heading "5. Path capacitance" =]
    lappend lines {*}[delay_paragraph "The paths differ only in their wiring,\
        and the design aims at a spread under $core_spread_aim% of C, taken as the\
        greatest less the least path over the mean. The capacitance of each path\
        at $typical is listed in the following table."]
    set rows {}
    set index 0
    foreach path $core_paths {
        lappend rows [list $index [format %.3f [dict get $figures $path]]]
        incr index
    }
    lappend lines {*}[delay_table {Path "C (pF)"} $rows] ""
    set spread [format %.3f [dict get $figures c_spread_pct]]
    set sentence "The mean at $typical is [format %.3f [dict get $figures c_mean_pf]] pF\
        and the spread is $spread%,"
    if {[core_spread_meets [dict get $figures c_spread_pct]]} {
        append sentence " within the aim."
    } else {
        append sentence " which misses the aim."
    }
    lappend lines {*}[delay_paragraph $sentence]
    lappend lines {*}[delay_paragraph "The mean and the spread at each corner are\
        listed in the following table."]
    set rows {}
    foreach corner $corners {
        lappend rows [list $corner [format %.3f [dict get $results $corner c_mean_pf]] \
            [format %.3f [dict get $results $corner c_spread_pct]]]
    }
    lappend lines {*}[delay_table {Corner "C mean (pF)" "Spread (%)"} $rows] ""

    # Tones
    lappend lines "" {*}[delay_heading "6. Response with ideal clocks" =]
    lappend lines {*}[delay_paragraph "Bench ``tones_core`` drives the gates with\
        eight ideal clocks of 1/8 duty and 30 ps edges, timed at half supply, and\
        VIN with six tones of 10 mV through 50 Ohm, with 100 fF on VOUT. After a\
        settle of at least 400 ns, the gain of each tone is taken against V(VIN)\
        at the pin by a single-bin DFT over a window of whole clock periods near\
        400 ns (T). One resonance plus the feedthrough of the switch\
        resistance, H = (a0 + a1 x) / (1 + b1 x) with x the relative offset\
        from the mean tone frequency, is fitted to the complex gains of the\
        tones at Fo + 1/T, Fo - 2/T, Fo + 3/T and Fo - 4/T. The centre is the\
        peak of the fitted gain, which gives the loss, and Q is the centre over\
        the band between the half-power points. Rejection is the peak gain over\
        the gain at Fo + 50 MHz and at one bin inside Fo - 50 MHz, whichever is\
        less, because Fo - 50 MHz is the mirror of Fo + 50 MHz. The offset is\
        a magnitude, and [core_centre_side $tones $corners $core_tones_fos]. The Q error is the\
        change of Q for 1% of amplitude error on each fitted tone, summed as a\
        root sum of squares."]
    lappend lines {*}[delay_paragraph "The figures at each corner and clock\
        frequency are listed in the following table."]
    lappend lines {*}[core_tones_table $tones $corners $core_tones_fos] ""
    lappend lines {*}[core_tones_verdict $tones $corners $core_tones_fos $specs \
        "at every corner and clock frequency: loss, rejection and centre offset\
        at 300, 400 and 500 MHz, and Q at 400 MHz"]
    lappend lines {*}[delay_paragraph "With the block's own clock in place of\
        the ideal clocks, ``npath_bpf`` misses the loss at ss_hot, where adjacent\
        phases overlap, and the rejection at ff_cold and 500 MHz, where the\
        phases are narrow (``signoff/pending``)."]

    # Crossings
    lappend lines "" {*}[delay_heading "7. Response at the crossings" =]
    lappend lines {*}[delay_paragraph "The crossings are slow transistors with\
        fast passives (ss_hot_bcs: ss at 125 C and 1.14 V with bcs rppd and\
        cmim) and fast transistors with slow passives (ff_cold_wcs: ff at -40 C\
        and 1.26 V with wcs rppd and cmim). The same bench with no gap between\
        phases gives the figures at these crossings in the following table, and\
        [core_centre_side $crossings $core_crossings $core_crossing_fos]."]
    lappend lines {*}[core_tones_table $crossings $core_crossings $core_crossing_fos] ""
    lappend lines {*}[core_tones_verdict $crossings $core_crossings $core_crossing_fos $specs \
        "at both crossings at 400 and 500 MHz"]
    set all [dict merge $tones $crossings]
    lassign [core_extreme $all rej_db min] rej_corner rej_fo
    lassign [core_extreme $all il_db max] loss_corner loss_fo
    lappend lines {*}[delay_paragraph "Of all the runs of sections 6 and 7, the\
        rejection is least at $rej_corner and $rej_fo MHz and the loss is\
        greatest at $loss_corner and $loss_fo MHz."]

    # Gaps
    lappend lines "" {*}[delay_heading "8. Gap between phases" =]
    lappend lines {*}[delay_paragraph "The phases of the command circuit are\
        designed with a gap at half supply, so that no two switches conduct at\
        once. Bench ``tones_core`` narrows every pulse by the gap at half\
        supply, half at each edge. With no switch on, node X charges through R\
        alone, and its charge is dumped into the next path. This feeds some of\
        the input past the paths, which costs rejection, while the shorter\
        conduction lowers the loss and raises Q."]
    lappend lines {*}[delay_paragraph "The sizing script\
        (sizing/size.tcl) models the core with linear switches of the measured\
        Ron, the measured R, C and Cx, and the port load, each switch on for\
        the slot less the gap and less the conduction lost on the two\
        [format %g $sizing::edge_ps] ps edges (the edge share of the leaf\
        characterisation). The bench and the\
        model at $core_gap_corner and $core_gap_fo MHz are given in the\
        following table."]
    set rows {}
    foreach gap [lsort -real [dict keys $gaps]] {
        set measured [dict get $gaps $gap]
        set predicted [dict get $model $gap]
        lappend rows [list $gap \
            [format %.2f [dict get $measured il_db]] [format %.2f [dict get $predicted il_db]] \
            [format %.1f [dict get $measured q]] \
            [format %.2f [dict get $measured rej_db]] [format %.2f [dict get $predicted rej_db]]]
    }
    lappend lines {*}[delay_table {"Gap (ps)" "Loss (dB)" "Model (dB)" Q \
        "Rejection (dB)" "Model (dB)"} $rows] ""
    set widest [lindex [lsort -real [dict keys $gaps]] end]
    set cost [expr {[dict get $gaps 0 rej_db] - [dict get $gaps $widest rej_db]}]
    set predicted [expr {[dict get $model 0 rej_db] - [dict get $model $widest rej_db]}]
    lappend lines {*}[delay_paragraph "A gap of $widest ps costs [format %.2f $cost]\
        dB of rejection on the bench and [format %.2f $predicted] dB in the model."]

    # Area
    lappend lines "" {*}[delay_heading "9. Area" =]
    if {$area eq {}} {
        lappend lines {*}[delay_paragraph "No area is given, because the figures\
            come from the schematic."]
    } else {
        lappend lines {*}[delay_paragraph "The layout of filter_core covers\
            [format %.1f $area] um2, the figure filter_core.area_um2 of the LVS\
            check of signoff."]
    }

    # Run
    lappend lines {*}[char_run_section "10. Run" $commit $commands]
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Runs signoff sim, on the schematic where asked, reads its output into the
# caller's text with the reader script, and adds the command to the caller's
# commands. A failed run is an error after the reading, whose errors name
# what is missing.
proc core_signoff {command schematic what reader} {
    upvar 1 text text
    if {$schematic} {
        lappend command --schematic
    }
    set failed [catch {exec {*}$command 2>@1} text]
    set value [uplevel 1 $reader]
    if {$failed} {
        error "core: signoff sim of $what failed:\n$text"
    }
    uplevel 1 [list lappend commands [join $command]]
    return $value
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set schematic [char_schematic filter_core $argv]
    cd $root

    set commands {}
    set results [core_signoff [list signoff sim signoff/npath_bpf.toml core -j 2 \
        --out build/char/core --corner [join $core_corners ,]] $schematic core {
        set results {}
        foreach corner $core_corners {
            set figures [core_parse $corner $text $core_figures]
            core_check_paths $corner $figures
            dict set results $corner $figures
        }
        set results
    }]
    set netlist [char_netlist core filter_core $text $schematic]

    set tones [core_signoff [list signoff sim signoff/npath_bpf.toml tones_core -j 3 \
        --out build/char/tones --corner [join $core_corners ,] \
        --at fo_mhz=[join $core_tones_fos ,]] $schematic tones_core {
        core_tones_parse $text $core_corners $core_tones_fos $core_tones_figures
    }]

    # Crossings, and the gaps at the first of them
    set crossings [core_signoff [list signoff sim signoff/crossings.toml tones_core -j 4 \
        --out build/char/tones_crossings --corner [join $core_crossings ,] \
        --at fo_mhz=[join $core_crossing_fos ,]] $schematic "tones_core at the crossings" {
        core_tones_parse $text $core_crossings $core_crossing_fos $core_tones_figures
    }]
    set seconds [lmap gap $core_gaps_ps {format %g [expr {$gap * 1e-12}]}]
    set gaps [core_signoff [list signoff sim signoff/crossings.toml tones_core \
        -j [llength $core_gaps_ps] --out build/char/tones_gaps --corner $core_gap_corner \
        --at fo_mhz=$core_gap_fo --at gap=[join $seconds ,]] $schematic "the gap runs" {
        core_gap_parse $text $core_gap_corner $core_gap_fo $core_gaps_ps $core_tones_figures
    }]
    dict set gaps 0 [dict get $crossings $core_gap_corner $core_gap_fo]

    # The sizing model of the drawn core at the same points, from the leaf
    # characterisation
    set inputs [sizing::read_inputs]
    set model {}
    foreach gap [dict keys $gaps] {
        lassign [sizing::corner $inputs $core_gap_corner [dict get $inputs tt r] \
            [dict get $inputs tt c] [dict get $inputs width] $gap] r ron c cx edges
        dict set model $gap [sizing::response $r $ron $c $cx [expr {$core_gap_fo * 1e6}] $edges]
    }
    set specs [sizing::read_specs [file join signoff npath_bpf.limits.toml]]

    # Area from LVS. Other cells may fail it, so only the report counts.
    set area {}
    if {!$schematic} {
        set lvs [list signoff run signoff/npath_bpf.toml --only lvs --out build/char/core_lvs]
        catch {exec {*}$lvs 2>@1} lvs_text
        set report [file join build char core_lvs report.json]
        if {![file exists $report]} {
            error "core: signoff run wrote no $report:\n$lvs_text"
        }
        set handle [open $report r]
        set area [core_area [read $handle]]
        close $handle
        lappend commands [join $lvs]
    }

    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[exec git status --porcelain -- lib layout schematic benches {signoff/*.toml}] ne ""} {
        append commit " with uncommitted changes"
    }
    set conditions [delay_conditions [file join signoff npath_bpf.limits.toml] $core_corners]
    set text [core_report $results $tones $crossings $gaps $model $specs $conditions $core_corners \
        $commit $netlist $area $commands]
    set handle [open [file join doc filter_core.rst] w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote doc/filter_core.rst"
}
