# ==============================================================================
# ring_nbl.tcl   NMOS in a p-well isolated by nwell_ring on nBuLay
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell ring_nbl
set ports [blotile::mos_unit -type n -gate top]
dict set ports B [list metal1 [blotile::ptap_strip -500 -900 1500 -600]]
set ring [blotile::nwell_ring [blotile::bbox] -fill nbl -space 0.46]
dict set ports VDD [list metal1 [lindex [dict get $ring metal1] 0]]
blotile::ports $ports {D G S B VDD}
blotile::write_cell ring_nbl
