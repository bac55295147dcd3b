# ==============================================================================
# gds.test.tcl   EXTBlock marker added to a GDS file
# ==============================================================================

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# GDS 8-byte real of a positive value
proc gds_test_real {value} {
    set exponent 64
    while {$value >= 1.0} { set value [expr {$value / 16.0}]; incr exponent }
    while {$value < 0.0625} { set value [expr {$value * 16.0}]; incr exponent -1 }
    set bytes [binary format cu $exponent]
    for {set i 0} {$i < 7} {incr i} {
        set value [expr {$value * 256.0}]
        set octet [expr {int($value)}]
        set value [expr {$value - $octet}]
        append bytes [binary format cu $octet]
    }
    return $bytes
}

# Minimal library of one empty structure, database unit in metres
proc gds_test_library {file cell unit {with_units 1}} {
    set data [blotile::gds_record 0x00 2 [binary format S 600]]
    append data [blotile::gds_record 0x01 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [blotile::gds_record 0x02 6 "LIB\0"]
    if {$with_units} {
        append data [blotile::gds_record 0x03 5 [gds_test_real [expr {$unit / 1e-6}]][gds_test_real $unit]]
    }
    append data [blotile::gds_record 0x05 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    set name $cell
    if {[string length $name] % 2} { append name \0 }
    append data [blotile::gds_record 0x06 6 $name]
    append data [blotile::gds_record 0x07 0 ""]
    append data [blotile::gds_record 0x04 0 ""]
    set handle [open $file wb]
    puts -nonewline $handle $data
    close $handle
}

# Boundaries of a file as {layer datatype x1 y1 x3 y3}
proc gds_test_boundaries {file} {
    set handle [open $file rb]
    set data [read $handle]
    close $handle
    set found {}
    set offset 0
    while {$offset < [string length $data]} {
        binary scan $data @${offset}Sucucu length type datatype
        set payload [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        switch -- $type {
            13 { binary scan $payload S layer }
            14 { binary scan $payload S dtype }
            16 {
                binary scan $payload I* points
                lappend found [list $layer $dtype {*}[lrange $points 0 1] {*}[lrange $points 4 5]]
            }
        }
        incr offset $length
    }
    return $found
}

set gds_test_dir [file join $root build tests]
file mkdir $gds_test_dir
set gds_test_file [file join $gds_test_dir marker.gds]

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

check  gds_real_nm      {blotile::gds_real [gds_test_real 1e-9]} 1e-9
check  gds_no_marks     {
    gds_test_library $gds_test_file probe 1e-9
    blotile::gds_add_marks $gds_test_file probe
} 0
check  gds_mark_nm      {
    gds_test_library $gds_test_file probe 1e-9
    blotile::gds_mark 111 0 {-810 -180 4410 4180}
    blotile::gds_add_marks $gds_test_file probe
    gds_test_boundaries $gds_test_file
} {{111 0 -810 -180 4410 4180}}
# a 5 nm database unit divides every coordinate by 5
check  gds_mark_5nm     {
    gds_test_library $gds_test_file probe 5e-9
    blotile::gds_mark 111 0 {-810 -180 4410 4180}
    blotile::gds_add_marks $gds_test_file probe
    gds_test_boundaries $gds_test_file
} {{111 0 -162 -36 882 836}}
fails  gds_wrong_cell   {
    gds_test_library $gds_test_file probe 1e-9
    blotile::gds_mark 111 0 {0 0 100 100}
    blotile::gds_add_marks $gds_test_file other
} {BLOTILE GDS} {*no structure named other*}
fails  gds_no_units     {
    gds_test_library $gds_test_file probe 1e-9 0
    blotile::gds_mark 111 0 {0 0 100 100}
    blotile::gds_add_marks $gds_test_file probe
} {BLOTILE GDS} {*no UNITS record*}
fails  gds_truncated    {
    gds_test_library $gds_test_file probe 1e-9
    set handle [open $gds_test_file rb]
    set data [read $handle]
    close $handle
    set handle [open $gds_test_file wb]
    puts -nonewline $handle [string range $data 0 end-3]
    close $handle
    blotile::gds_mark 111 0 {0 0 100 100}
    blotile::gds_add_marks $gds_test_file probe
} {BLOTILE GDS} {*broken GDS record*}
fails  gds_missing      {
    file delete -force $gds_test_file
    blotile::gds_mark 111 0 {0 0 100 100}
    blotile::gds_add_marks $gds_test_file probe
} {POSIX ENOENT} {*no such file*}
