# ==============================================================================
# switch_bank.tcl   eight filter switches in an isolated p-well
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell switch_bank
set ports [blotile::switch_bank]
blotile::ports $ports {X S0 S1 S2 S3 S4 S5 S6 S7 G0 G1 G2 G3 G4 G5 G6 G7 VDD VSS}
blotile::write_cell switch_bank
