# ==============================================================================
# ptap_tight.tcl   ptap_ring at its least space around one NMOS
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell ptap_tight
set ports [blotile::mos_unit -type n]
set ring [blotile::ptap_ring [blotile::bbox] -space 0.24]
dict set ports VSS [list metal1 [lindex [dict get $ring metal1] 0]]
blotile::ports $ports {D G S VSS}
blotile::write_cell ptap_tight
