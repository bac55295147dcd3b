# ==============================================================================
# res_array.tcl   series resistor of the filter between dummies
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell res_array
set ports [blotile::res_array]
blotile::ports $ports {VIN X VSS}
blotile::write_cell res_array
