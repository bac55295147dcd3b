# ==============================================================================
# rings.tcl   guard rings drawn closed around a box
# ==============================================================================

# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

# Sides of a band of the given width whose inner edge lies space outside
# box (nm): bottom and top over the whole length, left and right between.
proc blotile::ring_sides {box space width} {
    lassign [grown $box $space] ix1 iy1 ix2 iy2
    lassign [grown $box [expr {$space + $width}]] ox1 oy1 ox2 oy2
    return [list \
        [list $ox1 $oy1 $ox2 $iy1] \
        [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $iy1 $ix1 $iy2] \
        [list $ix2 $iy1 $ox2 $iy2]]
}

proc blotile::ring_box {what box} {
    if {[llength $box] != 4} {
        error "blotile: $what: box must be x1 y1 x2 y2, not '$box'" {} {BLOTILE PARAM}
    }
    foreach value $box {
        if {![string is integer -strict $value] || $value % [step] != 0} {
            error "blotile: $what: box value '$value' is not a grid point in nm" {} {BLOTILE GRID}
        }
    }
    lassign $box x1 y1 x2 y2
    set least [rule_nm Act.a]
    require $what {$x2 - $x1 >= $least && $y2 - $y1 >= $least} \
        "box of [um [expr {$x2 - $x1}]] x [um [expr {$y2 - $y1}]] um is smaller than the least feature it can hold" \
        Act.a
}

# Tap ring of type ptap or nsd on the given sides, with a contact row along
# each side and Metal1 over the whole band. Contacts of the left and right
# sides keep Cnt.b from those of the bottom and top.
proc blotile::tap_ring {type sides} {
    set contact [dict get {ptap ptapc nsd nsc} $type]
    set encl [rule_nm Cnt.c]
    set clear [expr {[rule_nm Cnt.b] - $encl}]
    set metal {}
    set k 0
    foreach side $sides {
        lassign $side x1 y1 x2 y2
        rect $type {*}$side
        if {$k < 2} {
            cut_fit $contact [expr {$x1 + $encl}] [expr {$y1 + $encl}] \
                [expr {$x2 - $encl}] [expr {$y2 - $encl}]
        } else {
            cut_fit $contact [expr {$x1 + $encl}] [expr {$y1 + $clear}] \
                [expr {$x2 - $encl}] [expr {$y2 - $clear}]
        }
        lappend metal [rect metal1 {*}$side]
        incr k
    }
    return $metal
}

# ------------------------------------------------------------------------------
# Guard rings
# ------------------------------------------------------------------------------

# p+ substrate ring around box (nm). The least space is NW.f, which also
# covers Act.b, because the box may hold an NWell. Returns a dict of the
# outer and inner boxes and the four Metal1 sides.
proc blotile::ptap_ring {box args} {
    set p [params ptap_ring {space 0.30 width 0.30} $args]
    set space [nm [dict get $p space]]
    set width [nm [dict get $p width]]
    ring_box ptap_ring $box
    require ptap_ring {$space >= max([rule_nm Act.b], [rule_nm NW.f])} "space of [um $space] um under NW.f" NW.f
    require ptap_ring {$width >= [rule_nm Cnt.a] + 2 * [rule_nm Cnt.c]} \
        "width of [um $width] um leaves no room for a contact" Cnt.c

    set metal [tap_ring ptap [ring_sides $box $space $width]]
    return [dict create metal1 $metal inner [grown $box $space] \
        outer [grown $box [expr {$space + $width}]]]
}

# NWell ring with its n+ tap around box (nm), the space taken from box to the
# NWell. The inside is left as it is (-fill none), covered with NWell for
# PMOS (nwell), or laid on nBuLay with the ring, which isolates a p-well
# (nbl). Returns a dict of the outer and inner NWell boxes and the four
# Metal1 sides.
proc blotile::nwell_ring {box args} {
    set p [params nwell_ring {space 0.31 width 0.30 fill none} $args]
    set space [nm [dict get $p space]]
    set width [nm [dict get $p width]]
    set fill  [dict get $p fill]
    if {$fill ni {none nwell nbl}} {
        error "blotile: nwell_ring: -fill must be none, nwell or nbl, not '$fill'" {} {BLOTILE PARAM}
    }
    ring_box nwell_ring $box
    require nwell_ring {$space >= [rule_nm NW.d]} "space of [um $space] um under NW.d" NW.d
    require nwell_ring {$width >= [rule_nm Cnt.a] + 2 * [rule_nm Cnt.c]} \
        "width of [um $width] um leaves no room for a contact" Cnt.c

    set margin [rule_nm NW.e]
    set band [expr {$width + 2 * $margin}]
    require nwell_ring {$band >= [rule_nm NW.a]} "NWell band of [um $band] um under NW.a" NW.a
    if {$fill eq "nbl"} {
        require nwell_ring {$space >= [rule_nm nmosi.c]} "space of [um $space] um under nmosi.c" nmosi.c
        require nwell_ring {$space + $band >= [rule_nm nmosi.b]} \
            "nBuLay reaches only [um [expr {$space + $band}]] um past the box, under nmosi.b" nmosi.b
    }
    set inner [grown $box $space]
    set outer [grown $box [expr {$space + $band}]]
    if {$fill eq "nwell"} {
        rect nwell {*}$outer
    } else {
        foreach side [ring_sides $box $space $band] {
            rect nwell {*}$side
        }
    }
    if {$fill eq "nbl"} {
        rect dnwell {*}$outer
    }
    set metal [tap_ring nsd [ring_sides $box [expr {$space + $margin}] $width]]
    return [dict create metal1 $metal inner $inner outer $outer]
}

# ------------------------------------------------------------------------------
# Closure
# ------------------------------------------------------------------------------

# 1 when the union of boxes (nm) cuts box off from the outside, else 0. The
# plane is split on every box edge, and the free part is flooded from the box
# with diagonal steps, so that boxes meeting only at a corner leave a gap.
proc blotile::encloses {boxes box} {
    foreach item [concat $boxes [list $box]] {
        if {[llength $item] != 4} {
            error "blotile: encloses: '$item' is not a box" {} {BLOTILE PARAM}
        }
        foreach value $item {
            if {![string is integer -strict $value]} {
                error "blotile: encloses: '$value' is not a coordinate in nm" {} {BLOTILE PARAM}
            }
        }
    }
    foreach item [concat $boxes [list $box]] {
        lassign $item x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "blotile: encloses: empty box $item" {} {BLOTILE PARAM}
        }
    }
    lassign $box bx1 by1 bx2 by2
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach item $boxes {
        lassign $item x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows    [expr {[llength $ys] - 1}]

    # blocked cells of the split plane
    set blocked [dict create]
    foreach item $boxes {
        lassign $item x1 y1 x2 y2
        for {set i [lsearch -exact $xs $x1]} {[lindex $xs $i] < $x2} {incr i} {
            for {set j [lsearch -exact $ys $y1]} {[lindex $ys $j] < $y2} {incr j} {
                dict set blocked $i,$j 1
            }
        }
    }

    # flood from the free cells of the box
    set queue {}
    set seen [dict create]
    for {set i [lsearch -exact $xs $bx1]} {[lindex $xs $i] < $bx2} {incr i} {
        for {set j [lsearch -exact $ys $by1]} {[lindex $ys $j] < $by2} {incr j} {
            if {![dict exists $blocked $i,$j]} {
                lappend queue [list $i $j]
                dict set seen $i,$j 1
            }
        }
    }
    while {[llength $queue] > 0} {
        set queue [lassign $queue cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            return 0
        }
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {[dict exists $seen $ni,$nj] || [dict exists $blocked $ni,$nj]} {
                continue
            }
            dict set seen $ni,$nj 1
            lappend queue [list $ni $nj]
        }
    }
    return 1
}

# Boxes of one layer from the recorded shapes
proc blotile::layer_boxes {layer} {
    set boxes {}
    foreach shape [shapes $layer] {
        lappend boxes [lrange $shape 1 4]
    }
    return $boxes
}
