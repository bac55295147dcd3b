# ==============================================================================
# bad_switch.tcl   layout script with a gate length under Gat.a
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. .. lib]
package require blotile

blotile::open_cell bad_switch
blotile::sw_nmos -l 0.125
blotile::write_cell bad_switch
