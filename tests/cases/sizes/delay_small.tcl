# ==============================================================================
# delay_small.tcl   delay_cell at half size with 2 fingers
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell delay_small
set ports [blotile::delay_cell -wpair 8.0 -wload 8.0 -wtail 10.0 -nf 2 -cap 8.0]
blotile::ports $ports {INP INN OUTP OUTN VPG VBN TAIL VDD VSS}
blotile::write_cell delay_small
