# ==============================================================================
# delay_cell.tcl   layout of the ring's differential delay cell
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell delay_cell
set ports [blotile::delay_cell]
blotile::ports $ports {INP INN OUTP OUTN VPG VBN TAIL VDD VSS}
blotile::write_cell delay_cell
