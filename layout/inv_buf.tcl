# ==============================================================================
# inv_buf.tcl   layout of the buffer inverter at its default size
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell inv_buf
blotile::ports [blotile::inv_buf -wn 1.0 -wp 2.0 -l 0.13 -nf 1] {A Y VDD VSS}
blotile::write_cell inv_buf
