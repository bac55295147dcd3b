# ==============================================================================
# rppd_least.tcl   rppd_unit at -w 0.5 -l 0.5
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell rppd_least
blotile::ports [blotile::rppd_unit -w 0.5 -l 0.5] {PLUS MINUS SUB}
blotile::write_cell rppd_least
