# ==============================================================================
# xor_wide.tcl   xor2 at -wn 2.0 -wp 4.0
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell xor_wide
blotile::ports [blotile::xor2 -wn 2.0 -wp 4.0] {A AN B BN Y VDD VSS}
blotile::write_cell xor_wide
