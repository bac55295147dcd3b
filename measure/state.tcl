# ==============================================================================
# state.tcl   settled ring and bias states of npath_bpf
# ==============================================================================

namespace eval state {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # Instance of npath_bpf in every bench, and its filter core, whose nodes
    # the state leaves to the operating point
    variable top      npath_bpf
    variable instance xdut
    variable skipped  {xfc}

    # Nets of each element kind before its value or model
    variable net_count {r 2 c 2 l 2 d 2 m 4}
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Subcircuits of a SPICE text as a dict: name -> {ports {...} lines {...}}.
# Names and nets are lower case, continuation lines are joined and comments
# dropped.
proc state::subcircuits {text} {
    set joined {}
    foreach line [split [string map {\r {}} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "state: continuation line '$line' with nothing before it"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set result [dict create]
    set current {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$current ne ""} {
                error "state: .subckt [lindex $words 1] inside $current"
            }
            set current [lindex $words 1]
            if {[dict exists $result $current]} {
                error "state: subcircuit $current defined twice"
            }
            set ports [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} continue
                set word
            }]
            dict set result $current [dict create ports $ports lines {}]
        } elseif {$first eq ".ends"} {
            if {$current eq ""} {
                error "state: .ends outside a subcircuit"
            }
            set current {}
        } elseif {$current ne ""} {
            dict with result $current {
                lappend lines [join $words " "]
            }
        }
    }
    if {$current ne ""} {
        error "state: subcircuit $current has no .ends"
    }
    return $result
}

# Nets of one element line, and the subcircuit it names for an instance
proc state::element {line} {
    variable net_count
    set words [split $line " "]
    set kind [string index [lindex $words 0] 0]
    if {$kind eq "x"} {
        set names [lmap word [lrange $words 1 end] {
            if {[string match *=* $word]} break
            set word
        }]
        if {[llength $names] < 2} {
            error "state: instance line '$line' names no nets"
        }
        return [list [lrange $names 0 end-1] [lindex $names end]]
    }
    if {![dict exists $net_count $kind]} {
        error "state: element line '$line' is of no kind the state reads"
    }
    set count [dict get $net_count $kind]
    if {[llength $words] < $count + 2} {
        error "state: element line '$line' has too few fields"
    }
    return [list [lrange $words 1 $count] {}]
}

# Flattened nodes of the command circuit: every net inside the instance of
# the top cell that is not one of its ports, past the skipped instances, as
# ngspice names them (xdut.xvco.x0.tail)
proc state::nodes {text} {
    variable top
    variable instance
    variable skipped
    set cells [subcircuits $text]
    if {![dict exists $cells $top]} {
        error "state: no subcircuit $top in the netlist"
    }
    set found {}
    walk $cells $top $instance $skipped found
    return [lsort -unique $found]
}

proc state::walk {cells name path skipped found_name} {
    upvar 1 $found_name found
    set ports [dict get $cells $name ports]
    foreach line [dict get $cells $name lines] {
        lassign [element $line] nets child
        foreach net $nets {
            if {$net ni $ports && $net ne "0"} {
                lappend found $path.$net
            }
        }
        set label [lindex [split $line " "] 0]
        if {$child ne "" && [dict exists $cells $child] && $label ni $skipped} {
            if {[llength [dict get $cells $child ports]] != [llength $nets]} {
                error "state: $path.$label gives [llength $nets] nets to $child of\
                    [llength [dict get $cells $child ports]] ports"
            }
            walk $cells $child $path.$label {} found
        }
    }
}

# Checksum of the subcircuits that the top cell reaches, in an order that
# does not depend on how the netlist was written
proc state::fingerprint {text} {
    variable top
    set cells [subcircuits $text]
    if {![dict exists $cells $top]} {
        error "state: no subcircuit $top in the netlist"
    }
    set reached [list $top]
    for {set index 0} {$index < [llength $reached]} {incr index} {
        foreach line [dict get $cells [lindex $reached $index] lines] {
            set child [lindex [element $line] 1]
            if {$child ne "" && [dict exists $cells $child] && $child ni $reached} {
                lappend reached $child
            }
        }
    }
    set canonical {}
    foreach name [lsort $reached] {
        lappend canonical ".subckt $name [dict get $cells $name ports]"
        lappend canonical {*}[lsort [dict get $cells $name lines]]
    }
    format %08x [zlib crc32 [encoding convertto utf-8 [join $canonical \n]]]
}

# ------------------------------------------------------------------------------
# Last point of an ngspice binary raw file
# ------------------------------------------------------------------------------

# Node voltages at the last time point, as a dict of lower-case node names
proc state::raw_last {path} {
    if {![file isfile $path]} {
        error "state: no raw file $path"
    }
    set channel [open $path rb]
    try {
        set variables {}
        set count {}
        set points {}
        set flags {}
        while {[gets $channel line] >= 0} {
            if {$line eq "Binary:"} {
                break
            }
            if {$line eq "Values:"} {
                error "state: [file tail $path] is an ASCII raw file, not binary"
            }
            if {[regexp {^No\. Variables:\s*(\d+)$} $line - count]} continue
            if {[regexp {^No\. Points:\s*(\d+)$} $line - points]} continue
            if {[regexp {^Flags:\s*(.*)$} $line - flags]} continue
            if {[regexp {^\t(\d+)\t(\S+)\t(\S+)} $line - index name type]} {
                if {$index != [llength $variables]} {
                    error "state: variable $index of [file tail $path] out of order"
                }
                lappend variables [list [string tolower $name] $type]
            }
        }
        if {$line ne "Binary:"} {
            error "state: no binary data in [file tail $path]"
        }
        if {[string trim $flags] ne "real"} {
            error "state: [file tail $path] has flags '$flags', not real"
        }
        if {$count eq "" || $points eq "" || $count != [llength $variables] || $points < 1} {
            error "state: header of [file tail $path] gives $count variables and $points\
                points for [llength $variables] listed"
        }
        set start [tell $channel]
        set width [expr {8 * $count}]
        if {[file size $path] != $start + $points * $width} {
            error "state: [file tail $path] holds [expr {[file size $path] - $start}] bytes of\
                data, not $points points of $count values"
        }
        seek $channel [expr {$start + ($points - 1) * $width}]
        binary scan [::read $channel $width] q$count values
    } finally {
        close $channel
    }
    set result [dict create]
    foreach variable $variables value $values {
        lassign $variable name type
        if {$type eq "voltage" && [regexp {^v\((.+)\)$} $name - node]} {
            dict set result $node $value
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# State files
# ------------------------------------------------------------------------------

proc state::text {name title figures fingerprint voltages nodes generator} {
    set lines [list \
        "* $name.ic   $title" \
        "" \
        "* Generated by $generator; edit the generator, not this file." \
        "* netlist $fingerprint"]
    foreach key {vdd vctrl fo_mhz time} {
        if {![dict exists $figures $key]} {
            error "state: no $key for the state $name"
        }
        lappend lines "* $key [dict get $figures $key]"
    }
    lappend lines ""
    foreach node $nodes {
        if {![dict exists $voltages $node]} {
            error "state: the run of state $name has no voltage of node $node"
        }
        lappend lines [format ".ic v(%s)=%.9g" $node [dict get $voltages $node]]
    }
    return "[join $lines \n]\n"
}

# A state file as a dict: netlist, vdd, vctrl, fo_mhz, time and nodes (a
# dict of node voltages). Any line that is not read is an error.
proc state::read {path} {
    variable number
    if {![file isfile $path]} {
        error "state: no state file [file tail $path]"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    set name [file tail $path]

    set result [dict create nodes [dict create]]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set where "$name:$line_number"
        if {[regexp {^\*\s*(netlist|vdd|vctrl|fo_mhz|time)\s+(\S+)\s*$} $line - key value]} {
            if {[dict exists $result $key]} {
                error "state: $key given twice at $where"
            }
            if {$key eq "netlist" ? ![regexp {^[0-9a-f]{8}$} $value] : ![regexp $number $value]} {
                error "state: $key '$value' at $where is not readable"
            }
            dict set result $key $value
        } elseif {[regexp {^\.ic\s+v\(([^()\s]+)\)=(\S+)\s*$} $line - node value]} {
            set node [string tolower $node]
            if {![regexp $number $value]} {
                error "state: voltage '$value' of $node at $where is not a number"
            }
            if {[dict exists $result nodes $node]} {
                error "state: node $node given twice at $where"
            }
            dict set result nodes $node $value
        } elseif {[string trim $line] ne "" && [string index $line 0] ne "*"} {
            error "state: unreadable line at $where: $line"
        }
    }
    foreach key {netlist vdd vctrl fo_mhz time} {
        if {![dict exists $result $key]} {
            error "state: no $key in $name"
        }
    }
    if {[dict size [dict get $result nodes]] == 0} {
        error "state: no node voltages in $name"
    }
    return $result
}

# Whether a state can start a run of the given netlist. A state of another
# netlist is refused (0). One of this netlist whose nodes differ from it is
# damaged, which is an error.
proc state::usable {state text} {
    if {[dict get $state netlist] ne [fingerprint $text]} {
        return 0
    }
    set nodes [nodes $text]
    set named [dict keys [dict get $state nodes]]
    set lacking {}
    foreach node $nodes {
        if {$node ni $named} {
            lappend lacking $node
        }
    }
    set foreign {}
    foreach node $named {
        if {$node ni $nodes} {
            lappend foreign $node
        }
    }
    if {[llength $foreign] > 0} {
        error "state: the state names [llength $foreign] nodes that the netlist lacks,\
            first [lindex $foreign 0]"
    }
    if {[llength $lacking] > 0} {
        error "state: the state lacks [llength $lacking] nodes of the command circuit,\
            first [lindex $lacking 0]"
    }
    return 1
}
