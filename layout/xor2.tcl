# ==============================================================================
# xor2.tcl   layout of the static CMOS XOR
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

blotile::open_cell xor2
blotile::ports [blotile::xor2 -wn 1.0 -wp 4.0 -l 0.13] {A AN B BN Y VDD VSS}
blotile::write_cell xor2
