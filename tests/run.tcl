# ==============================================================================
# run.tcl   test driver of the blotile library
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require blotile

namespace eval harness {
    variable passed 0
    variable failed 0
    variable missed {}
    # Cases that fail today and stay in as listed misses. Empty while every
    # case passes.
    variable known_misses {}
}

proc harness::report {name ok detail} {
    variable passed
    variable failed
    variable missed
    variable known_misses
    if {$ok} {
        incr passed
        return
    }
    if {$name in $known_misses} {
        lappend missed $name
        puts "MISS  $name: $detail"
        return
    }
    incr failed
    puts "FAIL  $name: $detail"
}

# Result of script must equal expected
proc check {name script expected} {
    blotile::use_backend record
    if {[catch {uplevel 1 $script} result]} {
        harness::report $name 0 "raised: $result"
    } else {
        harness::report $name [expr {$result eq $expected}] "got '$result', expected '$expected'"
    }
}

# Script must raise an error whose code starts with code and whose message
# matches pattern
proc fails {name script code pattern} {
    blotile::use_backend record
    if {![catch {uplevel 1 $script} result options]} {
        harness::report $name 0 "no error, returned '$result'"
        return
    }
    set got [dict get $options -errorcode]
    set ok [expr {[lrange $got 0 [expr {[llength $code] - 1}]] eq $code \
        && [string match $pattern $result]}]
    harness::report $name $ok "error '$result' ($got)"
}

# Sum of rectangle areas of a layer in um2
proc layer_area {layer} {
    set area 0
    foreach shape [blotile::shapes $layer] {
        lassign $shape - x1 y1 x2 y2
        set area [expr {$area + ($x2 - $x1) * ($y2 - $y1)}]
    }
    return [expr {$area / 1e6}]
}

# Value within a relative tolerance of a reference, the tolerance included
proc close_to {a b {tolerance 1e-9}} {
    return [expr {abs($a - $b) <= $tolerance * abs($b)}]
}

# Value within a relative tolerance of a reference, the tolerance excluded
proc within {value reference tolerance} {
    expr {abs($value / $reference - 1) < $tolerance}
}

# Names given on the command line pick test files, as tune for tune.test.tcl
set files [lsort [glob -nocomplain [file join $root tests unit *.test.tcl]]]
if {$argc > 0} {
    set files [lmap file $files {
        expr {[file rootname [file rootname [file tail $file]]] in $argv ? $file : [continue]}
    }]
}
if {[llength $files] == 0} {
    puts "FAIL  no test files under tests/unit"
    incr harness::failed
}
foreach file $files {
    if {[catch {source $file} message]} {
        harness::report [file tail $file] 0 "test file broke: $message"
    }
}

if {[llength $harness::missed] > 0} {
    puts "listed misses: [join $harness::missed {, }]"
}
puts "$harness::passed passed, $harness::failed failed"
exit [expr {$harness::failed > 0}]
