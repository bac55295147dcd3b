# ==============================================================================
# sw_narrow.tcl   sw_nmos at -w 19.6 -nf 20
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. .. lib]
package require blotile

blotile::open_cell sw_narrow
blotile::ports [blotile::sw_nmos -w 19.6 -nf 20] {D G S B}
blotile::write_cell sw_narrow
