# ==============================================================================
# ptap_ring.tcl   p+ substrate ring around one NMOS
# ==============================================================================

lappend auto_path [file join [file dirname [info script]] .. lib]
package require blotile

# The NMOS gives LVS a device whose body only the ring ties.
blotile::open_cell ptap_ring
set ports [blotile::mos_unit -type n]
set ring [blotile::ptap_ring [blotile::bbox]]
dict set ports VSS [list metal1 [lindex [dict get $ring metal1] 0]]
blotile::ports $ports {D G S VSS}
blotile::write_cell ptap_ring
