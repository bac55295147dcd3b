# ==============================================================================
# pkgIndex.tcl   package index of the blotile library
# ==============================================================================

package ifneeded blotile 0.1 [list apply {{dir} {
    source [file join $dir rules.tcl]
    source [file join $dir core.tcl]
    source [file join $dir devices.tcl]
    source [file join $dir rings.tcl]
    source [file join $dir cells.tcl]
    source [file join $dir logic.tcl]
    source [file join $dir arrays.tcl]
    source [file join $dir gds.tcl]
    package provide blotile 0.1
}} $dir]
