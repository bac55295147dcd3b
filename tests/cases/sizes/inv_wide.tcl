# ==============================================================================
# inv_wide.tcl   inv_buf at -wn 2.0 -wp 6.0 -nf 3
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell inv_wide
blotile::ports [blotile::inv_buf -wn 2.0 -wp 6.0 -nf 3] {A Y VDD VSS}
blotile::write_cell inv_wide
