# ==============================================================================
# gds.tcl   marker layers that Magic leaves out of its GDS
# ==============================================================================

namespace eval blotile {
    # boxes to add at write time: {layer datatype x1 y1 x2 y2} in nm
    variable gds_extra {}
}

proc blotile::gds_mark {layer datatype box} {
    variable gds_extra
    lappend gds_extra [list $layer $datatype {*}[to_cell $box]]
}

# GDS 8-byte real: sign, excess-64 base-16 exponent, 56-bit fraction
proc blotile::gds_real {bytes} {
    binary scan $bytes cu* octets
    set first [lindex $octets 0]
    set sign [expr {$first & 0x80 ? -1.0 : 1.0}]
    set exponent [expr {($first & 0x7f) - 64}]
    set fraction 0.0
    foreach octet [lrange $octets 1 end] {
        set fraction [expr {$fraction * 256.0 + $octet}]
    }
    return [expr {$sign * $fraction / pow(2, 56) * pow(16, $exponent)}]
}

proc blotile::gds_record {type datatype payload} {
    return [binary format Sucucu [expr {4 + [string length $payload]}] $type $datatype]$payload
}

# Inserts the marked boxes into the structure named cell of a GDS file
proc blotile::gds_add_marks {file cell} {
    variable gds_extra
    if {[llength $gds_extra] == 0} {
        return 0
    }
    set handle [open $file rb]
    set data [read $handle]
    close $handle

    set nm_per_unit {}
    set insert_at {}
    set in_cell 0
    set type {}
    set offset 0
    set size [string length $data]
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $offset + $length > $size} {
            error "blotile: $file: broken GDS record at byte $offset" {} {BLOTILE GDS}
        }
        set payload [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $type {
            3 {
                set nm_per_unit [expr {[gds_real [string range $payload 8 15]] * 1e9}]
            }
            6 {
                set in_cell [expr {[string trimright $payload \0] eq $cell}]
            }
            7 {
                if {$in_cell && $insert_at eq ""} {
                    set insert_at $offset
                }
            }
        }
        incr offset $length
    }
    if {$offset != $size || $type != 4} {
        error "blotile: $file: broken GDS record at byte $offset, or no ENDLIB" {} {BLOTILE GDS}
    }
    if {$nm_per_unit eq ""} {
        error "blotile: $file has no UNITS record" {} {BLOTILE GDS}
    }
    if {$insert_at eq ""} {
        error "blotile: $file has no structure named $cell" {} {BLOTILE GDS}
    }

    set elements ""
    foreach mark $gds_extra {
        lassign $mark layer datatype x1 y1 x2 y2
        set points {}
        foreach {x y} [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
            lappend points [expr {round($x / $nm_per_unit)}] [expr {round($y / $nm_per_unit)}]
        }
        append elements [gds_record 0x08 0 ""]
        append elements [gds_record 0x0d 2 [binary format S $layer]]
        append elements [gds_record 0x0e 2 [binary format S $datatype]]
        append elements [gds_record 0x10 3 [binary format I* $points]]
        append elements [gds_record 0x11 0 ""]
    }
    set handle [open $file wb]
    puts -nonewline $handle [string range $data 0 [expr {$insert_at - 1}]]
    puts -nonewline $handle $elements
    puts -nonewline $handle [string range $data $insert_at end]
    close $handle
    return [llength $gds_extra]
}
