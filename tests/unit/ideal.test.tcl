# ==============================================================================
# ideal.test.tcl   no ideal element in the schematics of the block
# ==============================================================================

set ideal_cells   {npath_bpf vco xor_bank cml2cmos ota_n ota_p inv_pre inv_drive
                   delay_cell xor2 inv_buf filter_core}
set ideal_letters {V I E F G H B R C L K S W}

# ------------------------------------------------------------------------------
# Instance lines
# ------------------------------------------------------------------------------

# Instances of a netlist text as {line_number element}, leaving out comments,
# continuations, dot lines and control blocks. The element is the first word
# of the line.
proc ideal_instances {text} {
    set instances {}
    set number  0
    set control 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match -nocase .control* $line]} {
            set control 1
        } elseif {[string match -nocase .endc* $line]} {
            set control 0
        }
        if {$control || $line eq "" || [string index $line 0] in {* + . ;}} {
            continue
        }
        lappend instances [list $number [lindex [split $line] 0]]
    }
    return $instances
}

# Instances whose letter, in either case, names an ideal source, passive,
# coupling or switch
proc ideal_elements {text} {
    global ideal_letters
    set found {}
    foreach instance [ideal_instances $text] {
        if {[string toupper [string index [lindex $instance 1] 0]] in $ideal_letters} {
            lappend found $instance
        }
    }
    return $found
}

proc ideal_read {cell} {
    global root
    set channel [open [file join $root schematic $cell.spice]]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------

check  ideal_resistor {
    ideal_elements "* cell\n.subckt cell a b\nXM1 a b a a sg13_lv_nmos w=1u l=0.13u\nR1 a b 1k\n.ends cell\n"
} {{4 R1}}
check  ideal_every_letter {
    set text ""
    foreach letter $ideal_letters {
        append text "${letter}1 a b 1\n[string tolower $letter]2 a b 1\n"
    }
    llength [ideal_elements $text]
} 26
check  ideal_passed_over {
    ideal_elements [join {
        "* R1 a b 1k"
        "XR1 a b rppd w=0.5u l=10u"
        "+ R2 a b"
        ".param r1 = 1k"
        "   C1 a b 1p"
        ".control"
        "let v1 = 2"
        ".endc"
        "Xv a b vco"
    } \n]
} {{5 C1}}

# ------------------------------------------------------------------------------
# Schematics
# ------------------------------------------------------------------------------

# Each file holds instances, so that an empty read cannot pass.
foreach cell $ideal_cells {
    check ideal_$cell {
        set text [ideal_read $cell]
        list [expr {[llength [ideal_instances $text]] > 0}] [ideal_elements $text]
    } {1 {}}
}
