# ==============================================================================
# filter_core.tcl   resistor, switch bank and capacitor array routed
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell filter_core
set core [blotile::filter_core]
blotile::ports [dict get $core ports] {VIN VOUT G0 G1 G2 G3 G4 G5 G6 G7 VDD VSS}
blotile::write_cell filter_core
