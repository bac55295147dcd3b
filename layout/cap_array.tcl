# ==============================================================================
# cap_array.tcl   common-centroid path capacitors in a dummy ring
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell cap_array
set array [blotile::cap_array]

# Both pieces of a path pin carry its port; filter_core joins them.
set index 1
foreach name {C0 C1 C2 C3 C4 C5 C6 C7 VSS} {
    foreach piece [dict get $array ports $name] {
        lassign $piece layer box
        blotile::label $name $layer $box $index
    }
    incr index
}
blotile::write_cell cap_array
