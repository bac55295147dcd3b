# ==============================================================================
# bank_small.tcl   switch_bank of four 10 um switches
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell bank_small
set ports [blotile::switch_bank -count 4 -w 10.0 -nf 4 -pin 2.0 -strap 1.64]
blotile::ports $ports {X S0 S1 S2 S3 G0 G1 G2 G3 VDD VSS}
blotile::write_cell bank_small
