# ==============================================================================
# vco_table.test.tcl   VCTRL table of char/vco.tcl from tuning runs
# ==============================================================================

set vco_table_file [file join $root benches vco_table.inc]
set vco_table_before [file mtime $vco_table_file]
set vco_table_folder [pwd]

# Other test files leave these names behind, and the main part of vco.tcl
# would set them again.
unset -nocomplain ::runs ::table
source [file join $root char vco.tcl]

check  vco_source_quiet {
    list [expr {[file mtime $vco_table_file] == $vco_table_before}] [expr {[pwd] eq $vco_table_folder}] \
        [info exists ::runs] [info exists ::table]
} {1 1 0 0}

# ------------------------------------------------------------------------------
# Tuning runs
# ------------------------------------------------------------------------------

# Line of signoff sim for bench tuning at a corner, from the Fo and the
# phase order of each step
proc vco_line {corner frequencies orders} {
    set pairs {}
    set step 0
    foreach fo $frequencies order $orders {
        incr step
        lappend pairs fo_step${step}_mhz=$fo order_step$step=$order
    }
    return "tuning $corner vdd=1.2: [join $pairs {, }]"
}

proc vco_runs {args} {
    char_runs tuning [join $args \n]
}

set vco_good   {262.48 329.17 395.92 455.70 509.65 558.84 603.50 643.72 678.77 706.95}
set vco_orders [lrepeat 10 1]

# Steps of one corner with the figures of the given steps replaced, each
# given as {step fo order} counted from 1
proc vco_at {changes {corner tt}} {
    global vco_good vco_orders vco_controls
    set frequencies $vco_good
    set orders $vco_orders
    foreach change $changes {
        lassign $change step fo order
        lset frequencies $step-1 $fo
        lset orders $step-1 $order
    }
    vco_steps [vco_runs [vco_line $corner $frequencies $orders]] $corner $vco_controls
}

# ------------------------------------------------------------------------------
# Kept and dropped steps
# ------------------------------------------------------------------------------

check  vco_steps_all {vco_at {}} [list $vco_controls $vco_good {}]

# The order of the other corners does not matter
check  vco_steps_corner {
    set runs [vco_runs [vco_line ss_hot [lrepeat 10 100] [lrepeat 10 0]] [vco_line tt $vco_good $vco_orders] \
        [vco_line ff_cold [lrepeat 10 0] [lrepeat 10 0]]]
    vco_steps $runs tt $vco_controls
} [list $vco_controls $vco_good {}]

# Phases out of order up to 0.3 V, as in a third-mode start at ff_cold
check  vco_steps_order {
    vco_at {{1 0 0} {2 103.96 0} {3 232.67 0}}
} [list [lrange $vco_controls 3 end] [lrange $vco_good 3 end] {{0.1 0 0} {0.2 103.96 0} {0.3 232.67 0}}]

# One step out of order in the middle drops every step below it, even those
# in order
check  vco_steps_order_middle {
    lindex [vco_at {{6 558.84 0}}] 0
} {0.7 0.8 0.9 1.0}

# Fo falling from 0.4 V to 0.5 V, or flat there, or falling from 0.5 V to
# 0.6 V
foreach {name changes kept} {
    falling_low  {{4 520 1}}    {0.5 0.6 0.7 0.8 0.9 1.0}
    flat         {{4 509.65 1}} {0.5 0.6 0.7 0.8 0.9 1.0}
    falling_high {{6 500 1}}    {0.6 0.7 0.8 0.9 1.0}
} {
    check vco_steps_$name [list lindex [list [vco_at $changes]] 0 0] $kept
}

# A ring stopped at 0.1 V reads 0 MHz even with its phases in order
check  vco_steps_stopped {
    lrange [vco_at {{1 0 1}}] 1 2
} [list [lrange $vco_good 1 end] {{0.1 0 1}}]

# Three steps are the least that tune.ctl needs
check  vco_steps_three {
    lindex [vco_at {{7 603.50 0}}] 0
} {0.8 0.9 1.0}
fails  vco_steps_two   {vco_at {{8 643.72 0}}} {NONE} {vco: only 2 usable tuning steps at tt}
fails  vco_steps_top   {vco_at {{9 706.95 1}}} {NONE} {vco: only 1 usable tuning steps at tt}
fails  vco_steps_last  {vco_at {{10 706.95 0}}} {NONE} {vco: only 0 usable tuning steps at tt}

# ------------------------------------------------------------------------------
# Broken runs
# ------------------------------------------------------------------------------

fails  vco_steps_twice {
    vco_steps [vco_runs [vco_line tt $vco_good $vco_orders] [vco_line tt $vco_good $vco_orders]] tt $vco_controls
} {NONE} {vco: corner tt was run twice}
fails  vco_steps_no_corner {
    vco_steps [vco_runs [vco_line ss_hot $vco_good $vco_orders]] tt $vco_controls
} {NONE} {vco: no tuning run at tt}
fails  vco_steps_no_run {vco_steps {} tt $vco_controls} {NONE} {vco: no tuning run at tt}
fails  vco_steps_no_fo {
    set line [vco_line tt $vco_good $vco_orders]
    vco_steps [vco_runs [string map {"fo_step3_mhz=395.92, " ""} $line]] tt $vco_controls
} {NONE} {vco: no fo_step3_mhz at tt}
fails  vco_steps_no_order {
    set line [vco_line tt $vco_good $vco_orders]
    vco_steps [vco_runs [string map {", order_step10=1" ""} $line]] tt $vco_controls
} {NONE} {vco: no order_step10 at tt}
fails  vco_steps_short {
    vco_steps [vco_runs [vco_line tt [lrange $vco_good 0 8] [lrange $vco_orders 0 8]]] tt $vco_controls
} {NONE} {vco: no fo_step10_mhz at tt}
fails  vco_steps_garbled {
    vco_steps [list [list {corner tt} {fo_step1_mhz 262.48 order_step1 1 fo_step2_mhz 3x9 order_step2 1}]] tt {0.1 0.2}
} {NONE} {vco: fo_step2_mhz at tt is '3x9', not a number}
fails  vco_steps_garbled_order {
    vco_steps [list [list {corner tt} {fo_step1_mhz 262.48 order_step1 yes}]] tt {0.1}
} {NONE} {vco: order_step1 at tt is 'yes', not a number}

# ------------------------------------------------------------------------------
# Table text
# ------------------------------------------------------------------------------

check  vco_text {
    set table [dict create \
        tt      [list {0.1 0.2 0.3} {262.484 329.175 395.9} {}] \
        ff_cold [list {0.3 0.4 0.5} {553 623.256 688.4} {{0.1 0 0} {0.2 103.96 0}}]]
    vco_table_text $table {tt ff_cold} abc1234
} [join {
    "* vco_table.inc   VCTRL against Fo of npath_bpf at the CI corners"
    ""
    "* Generated by tclsh char/vco.tcl (make char) at commit abc1234 from"
    "* bench tuning on the schematic; edit the generator, not this file."
    ".control"
    "compose tab_v_tt values 0.1 0.2 0.3"
    "compose tab_f_tt values 262.48 329.18 395.90"
    "* ff_cold: step at 0.1 V left out (0 MHz, phases in order 0)"
    "* ff_cold: step at 0.2 V left out (103.96 MHz, phases in order 0)"
    "compose tab_v_ff_cold values 0.3 0.4 0.5"
    "compose tab_f_ff_cold values 553.00 623.26 688.40"
    ".endc"
    ""
} \n]

# The committed table holds what the generator writes from its own steps
check  vco_text_committed {
    set handle [open $vco_table_file r]
    set text [read $handle]
    close $handle
    regexp {at commit (\S+) from} $text - commit
    set table {}
    foreach corner $vco_corners {
        set values      {}
        set frequencies {}
        set dropped     {}
        foreach line [split $text \n] {
            if {[regexp "^compose tab_v_$corner values (.*)\$" $line - list]} {
                set values $list
            } elseif {[regexp "^compose tab_f_$corner values (.*)\$" $line - list]} {
                set frequencies $list
            } elseif {[regexp "^\\* $corner: step at (\\S+) V left out \\((\\S+) MHz, phases in order (\\S+)\\)\$" \
                    $line - control fo order]} {
                lappend dropped [list $control $fo $order]
            }
        }
        dict set table $corner [list $values $frequencies $dropped]
    }
    expr {[vco_table_text $table $vco_corners $commit] eq $text}
} 1
