# ==============================================================================
# core.tcl   shapes, labels, parameters and cut arrays
# ==============================================================================

namespace eval blotile {
    variable backend magic
    variable shapes  {}
    variable labels  {}
    variable cuts    {}
    variable origin  {0 0}

    # Magic grows pSD this far (nm) past a p+ tap and stops it as far short
    # of an n+ tap.
    variable psd_growth 30
}

# ------------------------------------------------------------------------------
# Units and rules
# ------------------------------------------------------------------------------

# Geometry is kept in integer nm, so that sums of rule values stay on grid.
proc blotile::nm {value} {
    if {![string is double -strict $value]} {
        error "blotile: '$value' is not a number" {} {BLOTILE VALUE}
    }
    set n [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $n) > 1e-6 || $n % [step] != 0} {
        error "blotile: $value um is off the [rule grid] um grid" {} {BLOTILE GRID}
    }
    return $n
}

proc blotile::um {n} {
    return [format %.3f [expr {$n / 1000.0}]]
}

proc blotile::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "blotile: no rule named $name" {} {BLOTILE NORULE}
    }
    return [dict get $rules $name]
}

# Manufacturing grid in nm
proc blotile::step {} {
    return [expr {round([rule grid] * 1000)}]
}

# Rule value in nm, for length rules
proc blotile::rule_nm {name} {
    return [nm [rule $name]]
}

proc blotile::snap_up {n} {
    set step [step]
    return [expr {(($n + $step - 1) / $step) * $step}]
}

proc blotile::snap_down {n} {
    set step [step]
    return [expr {($n / $step) * $step}]
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

# Reads -name value pairs against a dict of defaults. A value whose default
# is a whole number must be a count of 1 or more, one whose default is a
# decimal must be a positive length on grid, and any other is a word that
# the caller checks.
proc blotile::params {what defaults arglist} {
    if {[llength $arglist] % 2 != 0} {
        error "blotile: $what: parameters come in -name value pairs" {} {BLOTILE PARAM}
    }
    set result $defaults
    foreach {key value} $arglist {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            error "blotile: $what: unknown parameter $key (known: [join [dict keys $defaults] {, }])" \
                {} {BLOTILE PARAM}
        }
        dict set result $name $value
    }
    dict for {name value} $result {
        set default [dict get $defaults $name]
        if {[string is integer -strict $default]} {
            if {![string is integer -strict $value] || $value < 1} {
                error "blotile: $what: -$name must be a whole number of 1 or more, not '$value'" \
                    {} {BLOTILE PARAM}
            }
        } elseif {[string is double -strict $default]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "blotile: $what: -$name must be a positive length, not '$value'" \
                    {} {BLOTILE PARAM}
            }
            nm $value
        }
    }
    return $result
}

proc blotile::require {what condition message rulename} {
    if {![uplevel 1 [list expr $condition]]} {
        error "blotile: $what: $message ($rulename)" {} [list BLOTILE RULE $rulename]
    }
}

# ------------------------------------------------------------------------------
# Back end
# ------------------------------------------------------------------------------

# "magic" paints into the edit cell; "record" only keeps the shapes, for tests.
proc blotile::use_backend {name} {
    variable backend
    if {$name ni {magic record}} {
        error "blotile: unknown back end '$name'" {} {BLOTILE PARAM}
    }
    set backend $name
    clear
}

proc blotile::clear {} {
    variable shapes
    variable labels
    variable gds_extra
    variable origin
    variable routes
    set origin {0 0}
    set shapes {}
    set labels {}
    set gds_extra {}
    set routes [dict create]
}

# Runs script on the record back end, from the origin and on an empty
# record, and then restores all as it was. Returns the script's result and
# the bounding box of what it drew, so a placement can be planned first.
proc blotile::dry_run {script} {
    variable backend
    set names {backend shapes labels gds_extra origin routes}
    foreach name $names {
        variable $name
        set saved($name) [set $name]
    }
    set backend record
    clear
    catch {uplevel 1 $script} result options
    set box {}
    if {[llength $shapes] > 0} {
        set box [bbox]
    }
    foreach name $names {
        set $name $saved($name)
    }
    if {[dict get $options -code] == 1} {
        return -options $options $result
    }
    return [list $result $box]
}

proc blotile::shapes {{layer *}} {
    variable shapes
    set found {}
    foreach shape $shapes {
        if {[string match $layer [lindex $shape 0]]} {
            lappend found $shape
        }
    }
    return $found
}

# Bounding box (nm, cell coordinates) of the shapes drawn so far on the
# layers matching pattern
proc blotile::bbox {{layer *}} {
    set found [shapes $layer]
    if {[llength $found] == 0} {
        error "blotile: bbox: no shapes on '$layer'" {} {BLOTILE GEOMETRY}
    }
    return [box_of $found]
}

# Bounding box of a non-empty list of shapes
proc blotile::box_of {found} {
    lassign [lindex $found 0] - x1 y1 x2 y2
    foreach shape $found {
        lassign $shape - a1 b1 a2 b2
        set x1 [expr {min($x1, $a1)}]
        set y1 [expr {min($y1, $b1)}]
        set x2 [expr {max($x2, $a2)}]
        set y2 [expr {max($y2, $b2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Number of shapes drawn so far, for bbox_since
proc blotile::mark {} {
    variable shapes
    return [llength $shapes]
}

# Bounding box of the shapes drawn since mark, in the coordinates of the
# current placement
proc blotile::bbox_since {mark} {
    variable shapes
    variable origin
    set found [lrange $shapes $mark end]
    if {[llength $found] == 0} {
        error "blotile: bbox_since: nothing drawn since shape $mark" {} {BLOTILE GEOMETRY}
    }
    lassign $origin dx dy
    return [shifted [box_of $found] [expr {-$dx}] [expr {-$dy}]]
}

proc blotile::labels {} {
    variable labels
    return $labels
}

# Rectangle in nm, in the coordinates of the current placement. Returns the
# box in those same coordinates.
proc blotile::rect {layer x1 y1 x2 y2} {
    variable backend
    variable shapes
    variable origin
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is integer -strict $value] || $value % [step] != 0} {
            error "blotile: rect $layer: $value nm is off the [step] nm grid" {} {BLOTILE GRID}
        }
    }
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "blotile: rect $layer: empty box $x1 $y1 $x2 $y2" {} {BLOTILE GEOMETRY}
    }
    lassign [to_cell [list $x1 $y1 $x2 $y2]] cx1 cy1 cx2 cy2
    lappend shapes [list $layer $cx1 $cy1 $cx2 $cy2]
    if {$backend eq "magic"} {
        magic::box [um $cx1] [um $cy1] [um $cx2] [um $cy2]
        magic::paint $layer
    }
    return [list $x1 $y1 $x2 $y2]
}

# Label on a layer, made a port when an index is given
proc blotile::label {text layer box {index {}}} {
    variable backend
    variable labels
    lassign [to_cell $box] x1 y1 x2 y2
    lappend labels [list $text $layer $x1 $y1 $x2 $y2 $index]
    if {$backend eq "magic"} {
        magic::box [um $x1] [um $y1] [um $x2] [um $y2]
        magic::label $text c $layer
        if {$index ne ""} {
            magic::port make $index
        }
    }
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

# Runs script with its shapes moved by dx dy (nm). Placements nest, and the
# script sees its own coordinates, so a cell procedure can be drawn anywhere.
proc blotile::place {dx dy script} {
    variable origin
    foreach value [list $dx $dy] {
        if {![string is integer -strict $value] || $value % [step] != 0} {
            error "blotile: place: $value nm is off the [step] nm grid" {} {BLOTILE GRID}
        }
    }
    set saved $origin
    set origin [list [expr {[lindex $origin 0] + $dx}] [expr {[lindex $origin 1] + $dy}]]
    catch {uplevel 1 $script} result options
    set origin $saved
    return -options $options $result
}

# Box of the current placement in cell coordinates
proc blotile::to_cell {box} {
    variable origin
    return [shifted $box {*}$origin]
}

# Port dict of a cell procedure ({name {layer box}}) moved by dx dy
proc blotile::moved {ports dx dy} {
    set result {}
    dict for {name port} $ports {
        lassign $port layer box
        dict set result $name [list $layer [shifted $box $dx $dy]]
    }
    return $result
}

proc blotile::shifted {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Box grown by d nm on every side
proc blotile::grown {box d} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}

# ------------------------------------------------------------------------------
# Cut arrays
# ------------------------------------------------------------------------------

# Cut generation of the kit's Magic output style: border, cut size and space
# in nm, and the space used once a region reaches the large-array size in
# both directions. Sizes and spaces are the kit's rules where Magic uses
# them, and the TopVia1 space over a MIM is Magic's own.
foreach type {ndc pdc pc ptapc ntapc nsc psc} {
    dict set blotile::cuts $type [list 0 [blotile::rule_nm Cnt.a] [blotile::rule_nm Cnt.b] 1510 200]
}
foreach type {via1 via2 via3 via4} {
    dict set blotile::cuts $type [list 5 [blotile::rule_nm V1.a] [blotile::rule_nm V1.b] 1420 290]
}
dict set blotile::cuts via5  [list 100 [blotile::rule_nm TV1.a] [blotile::rule_nm TV1.b] 0 [blotile::rule_nm TV1.b]]
dict set blotile::cuts mimcc [list 360 [blotile::rule_nm TV1.a] 840 0 840]
unset type

# Size in nm of the contact region that gives exactly count cuts in a row
proc blotile::cut_span {type count {large 0}} {
    variable cuts
    lassign [dict get $cuts $type] border size space limit bigspace
    if {$large} {
        set space $bigspace
    }
    return [expr {2 * $border + $count * $size + ($count - 1) * $space}]
}

# Paints a contact region with cols x rows cuts, its lower left corner at
# x y (nm). Returns the region.
proc blotile::cut_array {type x y cols rows} {
    variable cuts
    if {![dict exists $cuts $type]} {
        error "blotile: unknown contact type '$type'" {} {BLOTILE PARAM}
    }
    if {$cols < 1 || $rows < 1} {
        error "blotile: $type array of $cols x $rows cuts" {} {BLOTILE GEOMETRY}
    }
    lassign [dict get $cuts $type] border size space limit bigspace
    set width  [cut_span $type $cols]
    set height [cut_span $type $rows]
    if {$limit > 0 && $width >= $limit && $height >= $limit} {
        set width  [cut_span $type $cols 1]
        set height [cut_span $type $rows 1]
    }
    return [rect $type $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# Largest array that fits inside a box (nm), centred on grid, without
# painting it. Returns {cols rows region}.
proc blotile::cut_plan {type x1 y1 x2 y2} {
    variable cuts
    if {![dict exists $cuts $type]} {
        error "blotile: unknown contact type '$type'" {} {BLOTILE PARAM}
    }
    lassign [dict get $cuts $type] border size space limit bigspace
    set large 0
    foreach pass {small large} {
        set counts {}
        foreach span [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
            lappend counts [expr {($span - 2 * $border + $space) / ($size + $space)}]
        }
        lassign $counts cols rows
        if {$cols < 1 || $rows < 1} {
            error "blotile: no $type cut fits in [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um" \
                {} {BLOTILE GEOMETRY}
        }
        if {$large || $limit == 0 \
                || [cut_span $type $cols] < $limit || [cut_span $type $rows] < $limit} {
            break
        }
        # Magic spaces the cuts of a large region wider, so count again.
        set space $bigspace
        set large 1
    }
    set width  [cut_span $type $cols $large]
    set height [cut_span $type $rows $large]
    set x [snap_down [expr {$x1 + ($x2 - $x1 - $width) / 2}]]
    set y [snap_down [expr {$y1 + ($y2 - $y1 - $height) / 2}]]
    return [list $cols $rows [list $x $y [expr {$x + $width}] [expr {$y + $height}]]]
}

proc blotile::cut_fit {type x1 y1 x2 y2} {
    lassign [cut_plan $type $x1 $y1 $x2 $y2] cols rows region
    rect $type {*}$region
    return [list $cols $rows $region]
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

# Starts a new, empty cell in the current folder
proc blotile::open_cell {name} {
    variable backend
    clear
    if {$backend eq "magic"} {
        file delete -force $name.mag
        magic::drc off
        magic::load $name -silent
        magic::units microns
    }
}

# Saves the cell as .mag and writes its GDS beside it
proc blotile::write_cell {name} {
    variable backend
    if {$backend eq "magic"} {
        magic::select top cell
        magic::save $name
        magic::gds write $name.gds
        gds_add_marks $name.gds $name
    }
}
