# ==============================================================================
# delay.tcl   delay-cell gain and ring figures into doc/
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
set delay_corners  {tt ss_hot ff_cold}
set delay_currents {60 80 100 150 200 250 300 350 400}
set delay_figures  {itail_ua vpg_v vbn_v vtail_v gain swing_v f_ring_mhz delay_ps delay2_ps}
set delay_number   {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# The fundamental mode needs 1/cos(pi/8) = 1.08, and the third mode can grow
# above 2.6. The ring must cover 150 MHz to 250 MHz at every corner, so the
# fastest corner sets the least tail current and the slowest the greatest.
set delay_gain_least 1.5
set delay_gain_third 2.6
set delay_ring_low   150.0
set delay_ring_high  250.0

# ------------------------------------------------------------------------------
# Reading signoff sim
# ------------------------------------------------------------------------------

# Reads "delay CORNER itail_ua=CURRENT: name=value, ..." from signoff sim and
# returns a dict of the expected figures. Anything missing or unreadable is an
# error.
proc delay_parse {corner current text figures} {
    global delay_number
    set found {}
    set matched 0
    foreach line [split $text \n] {
        if {![regexp {^delay (\S+) itail_ua=(\S+): (.*)$} $line - name at list]
                || $name ne $corner || ![regexp $delay_number $at] || $at != $current} {
            continue
        }
        set matched 1
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair - figure value]
                    || ![regexp $delay_number $value]} {
                error "delay: unreadable figure '[string trim $pair]' at $corner, $current uA"
            }
            dict set found $figure $value
        }
    }
    if {!$matched} {
        error "delay: no run at $corner, $current uA"
    }
    foreach figure $figures {
        if {![dict exists $found $figure]} {
            error "delay: no $figure at $corner, $current uA"
        }
    }
    return $found
}

# Process, supply and temperature of each corner in the limits file
proc delay_conditions {file corners} {
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set conditions {}
    set inside 0
    foreach line [split $text \n] {
        if {[string trim $line] eq {[[corner]]}} {
            set inside 1
            set entry {}
        } elseif {[string match {\[*} [string trim $line]]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line - key value]} {
            dict set entry $key $value
            if {[dict exists $entry name]} {
                dict set conditions [dict get $entry name] $entry
            }
        }
    }
    foreach corner $corners {
        if {![dict exists $conditions $corner]
                || ![dict exists $conditions $corner process]
                || ![dict exists $conditions $corner vdd]
                || ![dict exists $conditions $corner temp]} {
            error "delay: $file has no complete corner $corner"
        }
    }
    return $conditions
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# A simple reST table sized to its contents
proc delay_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set rule {}
    foreach width $widths {
        lappend rule [string repeat = $width]
    }
    set rule [join $rule "  "]
    set lines [list $rule [delay_row $widths $header] $rule]
    foreach row $rows {
        lappend lines [delay_row $widths $row]
    }
    lappend lines $rule
    return $lines
}

proc delay_row {widths cells} {
    set text {}
    foreach width $widths cell $cells {
        lappend text [format "%-${width}s" $cell]
    }
    return [string trimright [join $text "  "]]
}

proc delay_heading {title mark} {
    return [list $title [string repeat $mark [string length $title]] ""]
}

# A paragraph wrapped at 78 columns and followed by a blank line
proc delay_paragraph {text} {
    set lines {}
    set line {}
    foreach word [split $text " "] {
        if {$line ne {} && [string length "$line $word"] > 78} {
            lappend lines $line
            set line $word
        } elseif {$line eq {}} {
            set line $word
        } else {
            append line " " $word
        }
    }
    lappend lines $line ""
    return $lines
}

proc delay_words {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Currents at which the gain exceeds the third-mode limit, in words
proc delay_high_gain {rows limit} {
    set currents {}
    dict for {current row} $rows {
        if {[dict get $row gain] > $limit} {
            lappend currents $current
        }
    }
    if {[llength $currents] == 0} {
        return "none in the swept range"
    }
    return [join $currents ", "]
}

proc delay_report {results conditions corners currents commit netlist} {
    global delay_gain_least delay_gain_third delay_ring_low delay_ring_high
    set title "delay_cell characterisation"
    set rule [string repeat = [string length $title]]
    set lines [list \
        ".. Generated by char/delay.tcl (make char); edit the generator, not this file." \
        "" $rule $title $rule ""]
    lappend lines {*}[delay_paragraph "``delay_cell`` is the differential stage of\
        the ring VCO. An NMOS pair steers the current of an NMOS tail between two\
        PMOS triode loads, and a MIM capacitor loads each output to VDD. The cell\
        is non-inverting from INP to OUTP. The figures below come from signoff sim\
        of bench ``delay`` on the $netlist of commit $commit, one run per corner\
        and tail current."]

    # Conditions
    lappend lines "" {*}[delay_heading "1. Bias and measurement" =]
    lappend lines {*}[delay_paragraph "An ideal replica in the testbench biases\
        every cell. VBN is set so that a replica cell with INP at VDD and INN at\
        VDD - 0.5 V draws the tail current from VDD, and VPG so that the low output\
        of the replica is VDD - 0.5 V."]
    lappend lines {*}[delay_paragraph "The gain is the differential small-signal\
        gain at 1 MHz, with both inputs at the output level of a cell whose inputs\
        are tied to its own outputs. The ring has eight cells with one crossed\
        pair. It is started from an initial condition and timed over 20 periods\
        after settling, and the delay of one cell is the period over 16. The\
        swing is the peak-to-peak voltage of one output of the ring."]
    lappend lines {*}[char_corner_table $conditions $corners]

    # One table per corner
    lappend lines "" {*}[delay_heading "2. Results" =]
    set section 0
    foreach corner $corners {
        incr section
        lappend lines {*}[delay_heading "2.$section Corner $corner" -]
        set rows {}
        set stopped 0
        foreach current $currents {
            set row [dict get $results $corner $current]
            if {[dict get $row f_ring_mhz] > 0} {
                set frequency [format %.1f [dict get $row f_ring_mhz]]
                set delay [format %.1f [dict get $row delay_ps]]
            } else {
                set frequency none
                set delay none
                set stopped 1
            }
            lappend rows [list [format %.0f [dict get $row itail_ua]] \
                [format %.3f [dict get $row gain]] $frequency $delay \
                [format %.3f [dict get $row swing_v]]]
        }
        set sentence "The figures at $corner are listed in the following table."
        if {$stopped} {
            append sentence " A ring that does not oscillate has none in place of\
                its frequency and delay."
        }
        lappend lines {*}[delay_paragraph $sentence]
        lappend lines {*}[delay_table \
            {"Itail (uA)" Gain "f (MHz)" "Delay (ps)" "Swing (V)"} $rows] ""
    }

    # Operating range and gain against the ring modes
    lassign [delay_range $results $corners $currents] lowest highest
    lappend lines "" {*}[delay_heading "3. Operating range and ring modes" =]
    lappend lines {*}[delay_paragraph "The ring must run from $delay_ring_low MHz to\
        $delay_ring_high MHz at every corner. The least tail current that the bias\
        must reach is the greatest swept current at which the ring runs at or below\
        $delay_ring_low MHz at every corner ($lowest uA). The greatest is the least\
        swept current at which it runs at or above $delay_ring_high MHz at every\
        corner ($highest uA)."]
    lappend lines {*}[delay_paragraph "The fundamental mode of the ring needs a cell\
        gain above 1/cos(pi/8) = 1.08, and the gain at the least current must\
        exceed $delay_gain_least. The third mode can also grow where the gain exceeds\
        $delay_gain_third. Both are listed in the following table."]
    set rows {}
    set short {}
    foreach corner $corners {
        set gain [dict get $results $corner $lowest gain]
        if {$gain <= $delay_gain_least} {
            lappend short $corner
        }
        lappend rows [list $corner $lowest [format %.3f $gain] \
            [delay_high_gain [dict get $results $corner] $delay_gain_third]]
    }
    lappend lines {*}[delay_table \
        [list Corner "Least (uA)" Gain "Gain above $delay_gain_third at (uA)"] $rows] ""
    if {[llength $short] == 0} {
        lappend lines {*}[delay_paragraph "The gain at $lowest uA meets the minimum\
            of $delay_gain_least at every corner."]
    } else {
        lappend lines {*}[delay_paragraph "The gain at $lowest uA does not meet the\
            minimum of $delay_gain_least at [delay_words $short]."]
    }
    return [join [lrange $lines 0 end-1] \n]\n
}

# Least and greatest tail current of the ring's range, from the swept
# currents: the greatest at which every corner runs at or below the low end,
# and the least at which every corner runs at or above the high end
proc delay_range {results corners currents} {
    global delay_ring_low delay_ring_high
    set lowest {}
    set highest {}
    foreach current [lsort -real $currents] {
        set slow 1
        set fast 1
        foreach corner $corners {
            set frequency [dict get $results $corner $current f_ring_mhz]
            if {$frequency <= 0 || $frequency > $delay_ring_low} {
                set slow 0
            }
            if {$frequency < $delay_ring_high} {
                set fast 0
            }
        }
        if {$slow} {
            set lowest $current
        }
        if {$fast && $highest eq {}} {
            set highest $current
        }
    }
    if {$lowest eq {} || $highest eq {}} {
        error "delay: the swept currents do not span $delay_ring_low MHz to $delay_ring_high MHz at every corner"
    }
    return [list $lowest $highest]
}

# Rows of one corner from the generated report, keyed by tail current
# A ring that stopped reads none for its frequency and delay.
proc delay_read {file corner} {
    global delay_number
    set handle [open $file r]
    set lines [split [read $handle] \n]
    close $handle
    set start -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[regexp {^[0-9.]+ Corner (\S+)$} [lindex $lines $index] - name] && $name eq $corner} {
            set start $index
            break
        }
    }
    if {$start < 0} {
        error "delay: $file has no table for $corner"
    }
    set rules 0
    set rows {}
    foreach line [lrange $lines $start end] {
        if {[regexp {^=+( +=+)*$} $line]} {
            incr rules
            if {$rules == 3} {
                return $rows
            }
        } elseif {$rules == 2} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 5} {
                error "delay: $file: unreadable row '$line'"
            }
            lassign $fields current gain frequency delay swing
            set physical [list $current $frequency $delay $swing]
            if {$frequency eq "none" && $delay eq "none"} {
                set physical [list $current $swing]
            }
            foreach value [list $gain {*}$physical] {
                if {![regexp $delay_number $value]} {
                    error "delay: $file: unreadable figure '$value' in row '$line'"
                }
            }
            foreach value $physical {
                if {$value <= 0} {
                    error "delay: $file: figure $value in row '$line' is not positive"
                }
            }
            dict set rows $current [dict create gain $gain f_ring_mhz $frequency \
                delay_ps $delay swing_v $swing]
        }
    }
    error "delay: $file: the table for $corner has no end"
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Sentence and table of the corners, from a dict of corner to process, vdd
# and temp
proc char_corner_table {conditions corners} {
    set rows {}
    foreach corner $corners {
        set entry [dict get $conditions $corner]
        lappend rows [list $corner [dict get $entry process] \
            [format %.2f [dict get $entry vdd]] [dict get $entry temp]]
    }
    return [list {*}[delay_paragraph "The corners are listed in the following table."] \
        {*}[delay_table {Corner Process "VDD (V)" "Temp (C)"} $rows] ""]
}

# 1 for -schematic, 0 for no option
proc char_schematic {script options} {
    if {$options eq ""} {
        return 0
    }
    if {$options eq "-schematic"} {
        return 1
    }
    error "usage: tclsh char/$script.tcl ?-schematic?"
}

# Reads "BENCH CORNER a=1.0 b=2.0: name=value, ..." lines of signoff sim and
# returns a list of {settings figures}, both dicts, the corner among the
# settings. A line that names the bench but cannot be read is an error.
proc char_runs {bench text} {
    global delay_number
    set runs {}
    foreach line [split $text \n] {
        if {![string match "$bench *" $line]} {
            continue
        }
        if {![regexp "^$bench (\\S+)((?: \\w+=\\S+)*): (.*)\$" $line - corner labels list]} {
            error "$bench: unreadable line '$line'"
        }
        set settings [dict create corner $corner]
        foreach label $labels {
            regexp {^(\w+)=(.*)$} $label - name value
            if {![regexp $delay_number $value]} {
                error "$bench: unreadable setting '$label' in '$line'"
            }
            dict set settings $name $value
        }
        set figures {}
        foreach pair [split $list ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair - figure value]
                    || ![regexp $delay_number $value]} {
                error "$bench: unreadable figure '[string trim $pair]' in '$line'"
            }
            dict set figures $figure $value
        }
        lappend runs [list $settings $figures]
    }
    return $runs
}

# Closing section of a report: the commit and the commands that made it
proc char_run_section {heading commit commands} {
    set lines [list "" {*}[delay_heading $heading =]]
    lappend lines {*}[delay_paragraph "The figures were made at commit $commit\
        by the following commands."]
    lappend lines "::" ""
    foreach command $commands {
        lappend lines "    $command"
    }
    return $lines
}

# Netlist that signoff sim ran, in words. signoff sim takes the schematic
# of a cell without a layout and says so, which is an error unless the
# schematic was asked for.
proc char_netlist {what cell text schematic} {
    if {![regexp {Not a sign-off\. (Schematic of|Extracted netlists)} $text - used]} {
        error "$what: signoff sim did not say which netlist it ran:\n$text"
    }
    if {$schematic} {
        return "schematic"
    }
    if {$used eq "Extracted netlists"} {
        return "extracted netlist"
    }
    error "$what: $cell has no layout, so signoff sim ran its schematic; give -schematic for that"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set schematic [char_schematic delay $argv]
    cd $root

    set command [list signoff sim signoff/npath_bpf.toml delay -j 4 --out build/char/delay \
        --corner [join $delay_corners ,] --at itail_ua=[join $delay_currents ,]]
    if {$schematic} {
        lappend command --schematic
    }
    set failed [catch {exec {*}$command 2>@1} text]
    set results {}
    foreach corner $delay_corners {
        foreach current $delay_currents {
            dict set results $corner $current [delay_parse $corner $current $text $delay_figures]
        }
    }
    if {$failed} {
        error "delay: signoff sim failed:\n$text"
    }

    set netlist [char_netlist delay delay_cell $text $schematic]

    set commit [string trim [exec git rev-parse --short HEAD]]
    if {[exec git status --porcelain -- lib layout schematic benches] ne ""} {
        append commit " with uncommitted changes"
    }
    set conditions [delay_conditions [file join signoff npath_bpf.limits.toml] $delay_corners]
    set text [delay_report $results $conditions $delay_corners $delay_currents $commit $netlist]
    set handle [open [file join doc delay_char.rst] w]
    puts -nonewline $handle $text
    close $handle
    puts "wrote doc/delay_char.rst"
}
