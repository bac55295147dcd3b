# ==============================================================================
# sw_single.tcl   sw_nmos at -w 2.0 -nf 1 -l 0.5
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell sw_single
blotile::ports [blotile::sw_nmos -w 2.0 -nf 1 -l 0.5] {D G S B}
blotile::write_cell sw_single
