# ==============================================================================
# cap_small.tcl   cap_array of 20 x 25 um halves, least spacings
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell cap_small
set array [blotile::cap_array -w 20.0 -l 25.0 -gap 1.8 -track 1.64 -strip 1.64]
set index 1
foreach name {C0 C1 C2 C3 C4 C5 C6 C7 VSS} {
    foreach piece [dict get $array ports $name] {
        blotile::label $name {*}$piece $index
    }
    incr index
}
blotile::write_cell cap_small
