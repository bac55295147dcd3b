# ==============================================================================
# res_three.tcl   res_array of three 2 um x 2 um units
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell res_three
blotile::ports [blotile::res_array -count 3 -w 2.0 -l 2.0] {VIN X VSS}
blotile::write_cell res_three
