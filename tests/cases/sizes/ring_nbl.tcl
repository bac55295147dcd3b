# ==============================================================================
# ring_nbl.tcl   NMOS in a p-well isolated by nwell_ring on nBuLay
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell ring_nbl
set fingers [blotile::mos_fingers 0 0 -type n -w 1.0 -l 0.13 -nf 1]
set gate [blotile::gate_bar $fingers top]
lassign [dict get $fingers m1_y] y1 y2
lassign [dict get $fingers columns] source drain
set body [blotile::ptap_strip -500 -900 1500 -600]
set ring [blotile::nwell_ring [blotile::bbox] -fill nbl -space 0.46]

blotile::label D metal1 [list [lindex $drain 0] $y1 [lindex $drain 1] $y2] 1
blotile::label G metal1 $gate 2
blotile::label S metal1 [list [lindex $source 0] $y1 [lindex $source 1] $y2] 3
blotile::label B metal1 $body 4
blotile::label VDD metal1 [lindex [dict get $ring metal1] 0] 5
blotile::write_cell ring_nbl
