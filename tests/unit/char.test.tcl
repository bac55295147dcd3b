# ==============================================================================
# char.test.tcl   leaf-device characterisation and its reported figures
# ==============================================================================

source [file join $root char leaf.tcl]
source [file join $root measure tones.tcl]

# ------------------------------------------------------------------------------
# Parsing of signoff sim output
# ------------------------------------------------------------------------------

set leaf_sample "leaf tt: ron_ohm=38.02, edge_share=0.34\nleaf ss_hot: ron_ohm=57.2, edge_share=0.345\nNot a sign-off."

check  leaf_parse_good {
    leaf_parse leaf $leaf_sample {tt ss_hot} {ron_ohm edge_share}
} {tt {ron_ohm 38.02 edge_share 0.34} ss_hot {ron_ohm 57.2 edge_share 0.345}}
check  leaf_parse_other_bench {
    dict get [leaf_parse core "core tt: r_ohm=800.4\nleaf tt: r_ohm=1" tt r_ohm] tt r_ohm
} 800.4
fails  leaf_parse_garbled {
    leaf_parse leaf "leaf tt: ron_ohm=2x8, edge_share=0.34" tt {ron_ohm}
} {NONE} {*unreadable figure*ron_ohm=2x8*}
foreach {leaf_name leaf_value} {nan nan inf inf hex 0x10} {
    fails  leaf_parse_$leaf_name "leaf_parse leaf {leaf tt: ron_ohm=$leaf_value} tt ron_ohm" \
        {NONE} {*unreadable figure*}
}
fails  leaf_parse_missing {
    leaf_parse leaf "leaf tt: ron_ohm=38.02" tt {ron_ohm edge_share}
} {NONE} {*no edge_share at tt*}
fails  leaf_parse_no_corner {
    leaf_parse leaf $leaf_sample {tt ss_hot_bcs} {ron_ohm}
} {NONE} {*no run at ss_hot_bcs*}
fails  leaf_parse_twice {
    leaf_parse leaf "leaf tt: ron_ohm=1\nleaf tt: ron_ohm=2" tt {ron_ohm}
} {NONE} {*two runs at tt*}
fails  leaf_parse_settings {
    leaf_parse leaf "leaf tt fo_mhz=400: ron_ohm=1" tt {ron_ohm}
} {NONE} {*settings*}
fails  leaf_parse_empty {leaf_parse leaf "" tt {ron_ohm}} {NONE} {*no run at tt*}
fails  leaf_read_missing {leaf_read [file join $root doc leaf_char.rst] sf} {NONE} {*no row for sf*}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Every corner of the run is a row, in the order given, and reads back
check  leaf_table_round_trip {
    set results {}
    set conditions {}
    foreach {corner value} {tt 1.5 ss_hot_bcs 2.5} {
        foreach {column figure form} $leaf_columns {
            dict set results $corner $figure $value
        }
        dict set conditions $corner [dict create process ss vdd 1.14 temp 125 res bcs cap bcs]
    }
    set path [file join $root build tests leaf_table.rst]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [leaf_table $results {ss_hot_bcs tt} $conditions abc123 {command}]
    close $handle
    list [dict get [leaf_read $path tt] ron_ohm] [dict get [leaf_read $path ss_hot_bcs] cx_ff]
} {1.5 2.5}

# Table of tt at 1.5 and ss_hot_bcs at 2.5 with one regsub on its lines,
# read back at a corner
proc leaf_read_case {pattern replacement corner} {
    global root leaf_columns
    set results {}
    set conditions {}
    foreach {name value} {tt 1.5 ss_hot_bcs 2.5} {
        foreach {column figure form} $leaf_columns {
            dict set results $name $figure $value
        }
        dict set conditions $name [dict create process ss vdd 1.14 temp 125]
    }
    set text [leaf_table $results {tt ss_hot_bcs} $conditions abc123 {command}]
    if {![regsub -line $pattern $text $replacement text]} {
        error "leaf_read_case: no line matches '$pattern'"
    }
    set path [file join $root build tests leaf_read.rst]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    leaf_read $path $corner
}

# A missing row, a garbled or blank figure and a missing column fail, and
# without the row of tt the other row still reads
check  leaf_read_other_row {
    dict get [leaf_read_case {^tt .*1\.5000.*\n} {} ss_hot_bcs] edge_share
} 2.5
fails  leaf_read_no_row {
    leaf_read_case {^tt .*1\.5000.*\n} {} tt
} {NONE} {*no row for tt*}
fails  leaf_read_garbled {
    leaf_read_case {1\.5000} 1.5x00 ss_hot_bcs
} {NONE} {*Edge share at tt*is '1.5x00', not a number*}
fails  leaf_read_blank {
    leaf_read_case {1\.5000} {      } tt
} {NONE} {*Edge share at tt*is '', not a number*}
fails  leaf_read_no_column {
    leaf_read_case {Cx \(fF\)} {Cy (fF)} tt
} {NONE} {*no leaf table with columns*Cx (fF)*}

# ------------------------------------------------------------------------------
# Committed figures at tt against hand values and a second simulation
# ------------------------------------------------------------------------------

set leaf_tt [leaf_read [file join $root doc leaf_char.rst] tt]

# rppd: 260 Ohm/sq over l / (w + 6 nm) of body plus 35 Ohm um / w at each head
check  leaf_res_hand {
    set hand [expr {260.0 * 3.6 / 4.006 + 2 * 35.0 / 4.0}]
    expr {abs([dict get $leaf_tt res_ohm] / $hand - 1) < 0.02}
} 1

# cmim: 1.5 fF/um2 over 4,500 um2 and 0.04 fF/um over 270 um of edge, with
# about 15 fF of extracted plate wiring
check  leaf_cap_hand {
    set hand [expr {(1.5e-3 * 4500 + 40e-6 * 270 + 15e-3)}]
    expr {abs([dict get $leaf_tt cap_pf] / $hand - 1) < 0.02}
} 1

# sw_nmos: the extracted switch against the plain device in ngspice
check  leaf_ron_second_sim {
    set handle [open [file join $root tests cases leaf ron.sp] r]
    set deck [read $handle]
    close $handle
    set text [tones::ngspice [file join $root build tests ron] $deck]
    if {![regexp {ron_ohm = ([0-9.eE+-]+)} $text - plain]} {
        error "no ron_ohm in the ngspice output"
    }
    expr {abs([dict get $leaf_tt ron_ohm] / $plain - 1) < 0.05}
} 1

# The edge share of the plain device from a slow gate ramp in a transient,
# and its gate charge from the small-signal gate capacitance summed over the
# gate level. Both differ in method from bench leaf, which sweeps the gate
# in DC and integrates the gate current of a 1 ns ramp. The extracted
# switch carries about 13% more gate charge in its wiring.
set leaf_edge_run [tones::ngspice [file join $root build tests edge] \
    [read [set leaf_handle [open [file join $root tests cases leaf edge.sp] r]]][close $leaf_handle]]

proc leaf_edge_figure {name} {
    global leaf_edge_run
    if {![regexp -line "^$name = (\\S+)\$" $leaf_edge_run - value]} {
        error "no $name in the ngspice output"
    }
    return $value
}

check  leaf_edge_second_sim {
    expr {abs([dict get $leaf_tt edge_share] / [leaf_edge_figure edge_share] - 1) < 0.03}
} 1
check  leaf_gate_second_sim {
    expr {abs([dict get $leaf_tt gate_fc] / [leaf_edge_figure gate_fc] - 1) < 0.2}
} 1

# ------------------------------------------------------------------------------
# Configuration of the crossings
# ------------------------------------------------------------------------------

# make char alone runs it, so the test driver reads it, and every crossing of
# the characterisation must be one of its corners
check  leaf_crossings_valid {
    set here [pwd]
    cd $root
    set failed [catch {exec signoff validate signoff/crossings.toml 2>@1} text]
    cd $here
    list $failed [string match "*are valid*" $text]
} {0 1}
check  leaf_crossings_corners {
    set conditions [delay_conditions [file join $root signoff crossings.toml] [lindex $leaf_sets 5]]
    lsort [dict keys $conditions]
} {ff_cold_wcs ss_hot_bcs tt}
