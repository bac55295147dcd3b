# ==============================================================================
# ptap_ring.tcl   p+ substrate ring around one NMOS
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

# The NMOS gives LVS a device whose body only the ring ties.
blotile::open_cell ptap_ring
set fingers [blotile::mos_fingers 0 0 -type n -w 1.0 -l 0.13 -nf 1]
set gate [blotile::gate_bar $fingers bottom]
lassign [dict get $fingers m1_y] y1 y2
lassign [dict get $fingers columns] source drain
set ring [blotile::ptap_ring [blotile::bbox]]

blotile::label D metal1 [list [lindex $drain 0] $y1 [lindex $drain 1] $y2] 1
blotile::label G metal1 $gate 2
blotile::label S metal1 [list [lindex $source 0] $y1 [lindex $source 1] $y2] 3
blotile::label VSS metal1 [lindex [dict get $ring metal1] 0] 4
blotile::write_cell ptap_ring
