# ==============================================================================
# nwell_ring.tcl   NWell ring with its n+ tap around one PMOS
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

# The PMOS gives LVS a device whose body only the ring ties.
blotile::open_cell nwell_ring
set ports [blotile::mos_unit -type p]
set ring [blotile::nwell_ring [blotile::bbox] -fill nwell]
dict set ports VDD [list metal1 [lindex [dict get $ring metal1] 0]]
blotile::ports $ports {D G S VDD}
blotile::write_cell nwell_ring
