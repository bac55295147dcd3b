# ==============================================================================
# size.tcl   filter-core sizing of R, C and switch W
# ==============================================================================

namespace eval sizing {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    lappend ::auto_path [file join $root lib]
    package require blotile
    source [file join $root measure tones.tcl]

    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable pi [expr {acos(-1)}]

    variable paths      8
    variable q_margin   1.2
    variable port_load  100e-15
    variable source     50.0
    variable far_mhz    50.0
    variable window_ns  400.0
    variable r_grid     {300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200}
    variable w_grid     {20 25 30 35 40 45 50 55 60 65 70}
    variable tie_db     0.25
    variable margin_db  1.0

    # Phases are designed with a gap at half supply, and each gate edge loses
    # a further share of its time while the switch turns on or off. The edge
    # is the 0 to 100% time of a linear ramp.
    variable gap_ps     20.0
    variable edge_ps    30.0

    variable corners    {tt ss_hot ff_cold ss_hot_bcs ff_cold_wcs}
    variable leaf_header {Corner {Ron (Ohm)} {Edge share} {Gate (fC)} {R unit (Ohm)} {C unit (pF)}
        {R core (Ohm)} {C path (pF)} {Cx (fF)}}
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

proc sizing::slurp {path what} {
    if {![file readable $path]} {
        error "sizing: no $what at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc sizing::value {text what} {
    variable number
    set text [string trim $text]
    if {![regexp $number $text]} {
        error "sizing: $what is '$text', not a number"
    }
    return [expr {double($text)}]
}

# Rows of the locked limits, each with its min, max and single fo_mhz where
# it has them
proc sizing::read_specs {path} {
    set text [slurp $path "limits file"]
    set rows {}
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        lappend rows [lindex $block 0]
    }
    lappend rows [string length $text]
    set specs {}
    foreach start [lrange $rows 0 end-1] stop [lrange $rows 1 end] {
        set body [string range $text $start [expr {$stop - 1}]]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $body - name]} {
            error "sizing: a spec row of $path has no name"
        }
        set row {}
        foreach key {min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $body - limit]} {
                dict set row $key [value $limit "$key of $name"]
            }
        }
        if {[regexp -line {^at\s*=\s*\{fo_mhz\s*=\s*([^,\[\]\}]+)\}} $body - fo]} {
            dict set row fo_mhz [value $fo "fo_mhz of $name"]
        }
        dict set specs $name $row
    }
    return $specs
}

# Figures of the locked limits: the Q row, the tuning range, the centre
# offset, the least phase gap, and each loss and rejection row with its
# clock frequency
proc sizing::read_limits {path} {
    set specs [read_specs $path]
    set wanted {q min q fo_mhz fo_low max fo_high min centre_offset max phase_gap min}
    foreach {row sense} {insertion_loss max rejection min} {
        set found 0
        foreach name [lsort [dict keys $specs]] {
            if {[regexp "^${row}_\\d+\$" $name]} {
                lappend wanted $name $sense $name fo_mhz
                incr found
            }
        }
        if {$found == 0} {
            error "sizing: $path has no ${row} rows"
        }
    }
    set limits {}
    foreach {name key} $wanted {
        if {![dict exists $specs $name $key]} {
            error "sizing: $path has no $key for row $name"
        }
        dict set limits $name.$key [dict get $specs $name $key]
    }
    return $limits
}

# Loss and rejection rows of the limits as {name figure sense limit fo_mhz}
proc sizing::rows {inputs} {
    set rows {}
    foreach {prefix figure sense} {insertion_loss il_db max rejection rej_db min} {
        foreach key [lsort [dict keys $inputs ${prefix}_*.$sense]] {
            set name [lindex [split $key .] 0]
            lappend rows [list $name $figure $sense [dict get $inputs $key] \
                [dict get $inputs $name.fo_mhz]]
        }
    }
    return $rows
}

# A simple reST table whose header row starts with the given columns, with
# every cell inside the columns of its rule. Returns a dict of corner to
# column to number.
proc sizing::read_table {path what header} {
    set lines [split [slurp $path $what] \n]
    set rule {^=+( +=+)*\s*$}
    for {set i 0} {$i + 2 < [llength $lines]} {incr i} {
        set top [lindex $lines $i]
        set head [lindex $lines [expr {$i + 1}]]
        if {![regexp $rule $top] || [lindex $lines [expr {$i + 2}]] ne $top} {
            continue
        }
        set spans [regexp -all -inline -indices {=+} $top]
        set names {}
        foreach span $spans {
            lappend names [string trim [string range $head {*}$span]]
        }
        if {[lrange $names 0 [expr {[llength $header] - 1}]] ne [lrange $header 0 end]} {
            continue
        }
        set table {}
        for {set j [expr {$i + 3}]} {$j < [llength $lines]} {incr j} {
            set line [lindex $lines $j]
            if {$line eq $top} {
                break
            }
            if {[string trim $line] eq ""} {
                error "sizing: $what table of $path ends without its closing rule"
            }
            set corner [string trim [string range $line {*}[lindex $spans 0]]]
            if {[dict exists $table $corner]} {
                error "sizing: $what table of $path has two rows for $corner"
            }

            # A figure shifted across a column edge would leave a good number
            # in the column, so text between or past the columns is refused.
            set outside $line
            foreach span [lreverse $spans] {
                set outside [string replace $outside {*}$span]
            }
            if {[string trim $outside] ne ""} {
                error "sizing: $what table of $path has text outside its columns in the row of $corner"
            }

            foreach name [lrange $header 1 end] span [lrange $spans 1 end] {
                set cell [string range $line {*}$span]
                dict set table $corner $name [value $cell "$name at $corner in $path"]
            }
        }
        if {$j == [llength $lines]} {
            error "sizing: $what table of $path ends without its closing rule"
        }
        return $table
    }
    error "sizing: $path has no $what table with columns [join $header {, }]"
}

proc sizing::corner_value {table corner column path} {
    if {![dict exists $table $corner $column]} {
        error "sizing: $path has no $column at $corner"
    }
    dict get $table $corner $column
}

# Size of the characterised MIM unit from its schematic, as {w l} in um
proc sizing::read_unit {path} {
    set text [slurp $path "MIM unit schematic"]
    if {![regexp -line {\mcap_cmim\s+w=(\S+)u\s+l=(\S+)u\M} $text - width length]} {
        error "sizing: $path has no cap_cmim with w and l in um"
    }
    list [value $width "MIM width in $path"] [value $length "MIM length in $path"]
}

# Width of the characterised switch from its schematic, in um
proc sizing::read_switch {path} {
    set text [slurp $path "switch schematic"]
    if {![regexp -line {^XM1\s.*\msg13_lv_nmos\s.*\mw=(\S+)u\M} $text - width]} {
        error "sizing: $path has no sg13_lv_nmos with w in um"
    }
    return [value $width "switch width in $path"]
}

# Every input of the sizing, by corner
proc sizing::read_inputs {args} {
    variable root
    variable corners
    variable leaf_header
    set files [dict create \
        limits  [file join $root signoff npath_bpf.limits.toml] \
        leaf    [file join $root doc leaf_char.rst] \
        switch  [file join $root schematic sw_nmos.spice] \
        unit    [file join $root schematic cmim_unit.spice]]
    foreach {key path} $args {
        if {![dict exists $files $key]} {
            error "sizing: unknown input $key"
        }
        dict set files $key $path
    }
    set inputs [read_limits [dict get $files limits]]
    dict set inputs width [read_switch [dict get $files switch]]
    dict set inputs unit [read_unit [dict get $files unit]]

    set path [dict get $files leaf]
    set leaf [read_table $path leaf $leaf_header]
    foreach corner $corners {
        set entry {}
        foreach {name column} {ron {Ron (Ohm)} share {Edge share} charge {Gate (fC)}
                unit_c {C unit (pF)} r {R core (Ohm)} c {C path (pF)} cx {Cx (fF)}} {
            set figure [corner_value $leaf $corner $column $path]
            if {$figure <= 0} {
                error "sizing: $column at $corner is $figure, not positive"
            }
            dict set entry $name $figure
        }
        if {[dict get $entry share] >= 1} {
            error "sizing: Edge share at $corner is [dict get $entry share], not under 1"
        }
        dict set entry c [expr {[dict get $entry c] * 1e-12}]
        dict set entry cx [expr {[dict get $entry cx] * 1e-15}]
        dict set entry charge [expr {[dict get $entry charge] * 1e-15}]
        dict set inputs $corner $entry
    }
    return $inputs
}

# ------------------------------------------------------------------------------
# Complex numbers as {real imaginary}, divided by tones::divide
# ------------------------------------------------------------------------------

proc sizing::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc sizing::sub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc sizing::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc sizing::times {k a} {
    list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]
}

proc sizing::exponential {a} {
    lassign $a real angle
    set size [expr {exp($real)}]
    list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]
}

proc sizing::turn {angle} {
    list [expr {cos($angle)}] [expr {sin($angle)}]
}

# ------------------------------------------------------------------------------
# Switched-RC model
# ------------------------------------------------------------------------------

# Complex gain V(X) / V(VIN) at frequency f of the core with linear
# switches of resistance ron. Each switch is on for 1/N of the clock period
# less the gap, and no switch is on during the gap, where X charges through
# R alone. The response to exp(j w t) is exp(j w t) times a function of
# period T/N with the path index turned by one, so one slot holds all of it:
# X and the path voltage V at the start of the slot are the two unknowns,
# V(on) = exp(j w T) V(0) because the path holds its charge for the rest of
# the period, and X(T/N) = exp(j w T/N) X(0). The gain is the mean of
# X exp(-j w t) over the slot.
proc sizing::lptv {r ron c cx fo f gap} {
    variable paths
    variable pi
    set slot [expr {1.0 / ($paths * $fo)}]
    set on [expr {$slot - $gap}]
    if {$on <= 0 || $gap < 0} {
        error "sizing: a gap of [expr {$gap * 1e12}] ps leaves no on-time at [expr {$fo / 1e6}] MHz"
    }
    set w [expr {2 * $pi * $f}]

    # On: d[X V]/dt = A [X V] + [a 0] vin
    set a [expr {1.0 / ($r * $cx)}]
    set g [expr {1.0 / ($ron * $cx)}]
    set h [expr {1.0 / ($ron * $c)}]
    set a11 [expr {-($a + $g)}]
    set a22 [expr {-$h}]
    set trace [expr {$a11 + $a22}]
    set fast [expr {($trace - sqrt($trace * $trace - 4 * $a * $h)) / 2}]
    set slow [expr {$a * $h / $fast}]

    # exp(A t) = P1 exp(fast t) + P2 exp(slow t)
    set spread [expr {$fast - $slow}]
    set p1 [list [expr {($a11 - $slow) / $spread}] [expr {$g / $spread}] \
        [expr {$h / $spread}] [expr {($a22 - $slow) / $spread}]]
    set p2 [list [expr {($fast - $a11) / $spread}] [expr {-$g / $spread}] \
        [expr {-$h / $spread}] [expr {($fast - $a22) / $spread}]]
    set decay1 [expr {exp($fast * $on)}]
    set decay2 [expr {exp($slow * $on)}]
    lassign [lmap x $p1 y $p2 {expr {$x * $decay1 + $y * $decay2}}] e11 e12 e21 e22

    # Forced response (j w - A)^-1 [a 0]
    set det [sub [mul [list [expr {$a + $g}] $w] [list $h $w]] [list [expr {$g * $h}] 0]]
    set forced_x [tones::divide [mul [list $h $w] [list $a 0]] $det]
    set forced_v [tones::divide [list [expr {$h * $a}] 0] $det]
    set turn_on   [turn [expr {$w * $on}]]
    set turn_slot [turn [expr {$w * $slot}]]
    set turn_all  [turn [expr {$w * $paths * $slot}]]
    set end_x [sub [mul $forced_x $turn_on] [add [times $e11 $forced_x] [times $e12 $forced_v]]]
    set end_v [sub [mul $forced_v $turn_on] [add [times $e21 $forced_x] [times $e22 $forced_v]]]

    # Gap: X relaxes towards VIN through R alone
    set gap_forced [tones::divide [list $a 0] [list $a $w]]
    set gap_decay [expr {exp(-$gap * $a)}]

    # Two conditions on X(0) and V(0)
    set m11 [list $e21 0]
    set m12 [sub [list $e22 0] $turn_all]
    set m21 [sub [list [expr {$gap_decay * $e11}] 0] $turn_slot]
    set m22 [list [expr {$gap_decay * $e12}] 0]
    set rhs1 [times -1 $end_v]
    set rhs2 [times -1 [add [times $gap_decay [sub $end_x [mul $gap_forced $turn_on]]] \
        [mul $gap_forced $turn_slot]]]
    set det [sub [mul $m11 $m22] [mul $m12 $m21]]
    set x0 [tones::divide [sub [mul $rhs1 $m22] [mul $m12 $rhs2]] $det]
    set v0 [tones::divide [sub [mul $m11 $rhs2] [mul $rhs1 $m21]] $det]

    # Mean of X exp(-j w t) over the on-time
    set free_x [sub $x0 $forced_x]
    set free_v [sub $v0 $forced_v]
    set sum [times $on $forced_x]
    foreach rate [list $fast $slow] p [list $p1 $p2] {
        set k [list $rate [expr {-$w}]]
        set weight [tones::divide [sub [exponential [times $on $k]] {1 0}] $k]
        set sum [add $sum [mul $weight [add [times [lindex $p 0] $free_x] [times [lindex $p 1] $free_v]]]]
    }

    # and over the gap
    if {$gap > 0} {
        set x_on [add [add [times $e11 $x0] [times $e12 $v0]] $end_x]
        set start [sub $x_on [mul $gap_forced $turn_on]]
        set k [list [expr {-$a}] [expr {-$w}]]
        set weight [tones::divide [sub [exponential [times $gap $k]] {1 0}] $k]
        set sum [add $sum [add [mul [mul $start [turn [expr {-$w * $on}]]] $weight] \
            [times $gap $gap_forced]]]
    }
    times [expr {1.0 / $slot}] $sum
}

proc sizing::size {r ron c cx fo f gap} {
    lassign [lptv $r $ron $c $cx $fo $f $gap] real imaginary
    expr {hypot($real, $imaginary)}
}

# Conductance, band, Q and envelope time constant of the first-order model:
# each path charged through R + Ron for 1/N of the period, and node X
# trading its charge with each path as the phases change
proc sizing::analytic {r ron c cx fo} {
    variable paths
    variable pi
    variable source
    set input [expr {1.0 / ($paths * ($r + $ron))}]
    set loss  [expr {$fo * $cx * (1 - cos(2 * $pi / $paths))}]
    dict create \
        centre_hz  [expr {$fo - $fo * $cx * sin(2 * $pi / $paths) / (2 * $pi * $c)}] \
        q          [expr {$pi * $c * $fo / ($input + $loss)}] \
        q_formula  [expr {$pi * $paths * $r * $c * $fo}] \
        bw_mhz     [expr {($input + $loss) / ($pi * $c) / 1e6}] \
        tau_ns     [expr {$paths * ($r + $source + $ron) * $c * 1e9}]
}

# Peak of the switched-RC gain by golden section within one band of the
# first-order centre
proc sizing::peak {r ron c cx fo gap} {
    set first [analytic $r $ron $c $cx $fo]
    set band [expr {[dict get $first bw_mhz] * 1e6}]
    set low  [expr {[dict get $first centre_hz] - $band}]
    set high [expr {[dict get $first centre_hz] + $band}]
    set ratio [expr {(sqrt(5) - 1) / 2}]
    set left  [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set size_left  [size $r $ron $c $cx $fo $left $gap]
    set size_right [size $r $ron $c $cx $fo $right $gap]
    while {$high - $low > 1e-5 * $fo} {
        if {$size_left > $size_right} {
            set high $right
            set right $left
            set size_right $size_left
            set left [expr {$high - $ratio * ($high - $low)}]
            set size_left [size $r $ron $c $cx $fo $left $gap]
        } else {
            set low $left
            set left $right
            set size_left $size_right
            set right [expr {$low + $ratio * ($high - $low)}]
            set size_right [size $r $ron $c $cx $fo $right $gap]
        }
    }
    set centre [expr {($low + $high) / 2}]
    list $centre [size $r $ron $c $cx $fo $centre $gap]
}

# Centre, loss and rejection of the switched-RC model, with the far tones
# where the tones bench puts them: Fo + 50 MHz and one bin inside
# Fo - 50 MHz, on the grid of a window of whole clock periods
proc sizing::response {r ron c cx fo gap} {
    variable far_mhz
    variable window_ns
    set bin [expr {$fo / round($window_ns * 1e-9 * $fo)}]
    set far [expr {round($far_mhz * 1e6 / $bin) * $bin}]
    lassign [peak $r $ron $c $cx $fo $gap] centre top
    set upper [size $r $ron $c $cx $fo [expr {$fo + $far}] $gap]
    set lower [size $r $ron $c $cx $fo [expr {$fo + $bin - $far}] $gap]
    dict create \
        offset_pct   [expr {100 * ($centre - $fo) / $fo}] \
        il_db        [expr {-20 * log10($top)}] \
        rej_db       [expr {20 * log10($top / max($upper, $lower))}] \
        rej_upper_db [expr {20 * log10($top / $upper)}] \
        rej_lower_db [expr {20 * log10($top / $lower)}]
}

# R, Ron, C, Cx and the gap with the edges of a corner, for a design of R
# and C at tt and width W, and a gap at half supply in ps
proc sizing::corner {inputs corner r c width {gap {}}} {
    variable port_load
    variable gap_ps
    variable edge_ps
    if {$gap eq {}} {
        set gap $gap_ps
    }
    set at [dict get $inputs $corner]
    set typical [dict get $inputs tt]
    set scale [expr {$width / [dict get $inputs width]}]
    list [expr {$r * [dict get $at r] / [dict get $typical r]}] \
        [expr {[dict get $at ron] / $scale}] \
        [expr {$c * [dict get $at c] / [dict get $typical c]}] \
        [expr {$port_load + [dict get $at cx] * $scale}] \
        [expr {($gap + 2 * [dict get $at share] * $edge_ps) * 1e-12}]
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# Largest C at tt of two halves each within the MIM area limit (MIM.g), from
# the characterised unit's capacitance per area
proc sizing::most_c {inputs} {
    lassign [dict get $inputs unit] width length
    set per_area [expr {[dict get $inputs tt unit_c] * 1e-12 / ($width * $length)}]
    expr {2 * $per_area * [blotile::rule MIM.g]}
}

# C at tt that gives the Q row times the margin at the corner of least R*C
proc sizing::least_c {inputs r width} {
    variable corners
    variable q_margin
    set fo [expr {[dict get $inputs q.fo_mhz] * 1e6}]
    set target [expr {[dict get $inputs q.min] * $q_margin}]
    set least 0
    foreach corner $corners {
        lassign [corner $inputs $corner $r 1.0 $width] resistance ron scale cx
        set q [dict get [analytic $resistance $ron $scale $cx $fo] q]
        set least [expr {max($least, $target / $q)}]
    }
    return $least
}

# Loss and rejection margins of a design over every corner and row, with
# the corner and row that set each, and the greatest centre offset. A gap
# lowers the loss and the offset and costs rejection, so loss and offset are
# taken at the least gap that the phase_gap row allows and rejection at the
# designed gap.
proc sizing::margins {inputs r c width} {
    variable corners
    variable gap_ps
    set least [dict get $inputs phase_gap.min]
    set worst [dict create loss {} rejection {} offset {}]
    foreach corner $corners {
        set done {}
        foreach row [rows $inputs] {
            lassign $row name figure sense limit fo_mhz
            set kind [expr {$figure eq "il_db" ? "loss" : "rejection"}]
            set gap [expr {$kind eq "loss" ? $least : $gap_ps}]
            if {![dict exists $done $gap $fo_mhz]} {
                lassign [corner $inputs $corner $r $c $width $gap] resistance ron capacitance cx edges
                dict set done $gap $fo_mhz [response $resistance $ron $capacitance $cx \
                    [expr {$fo_mhz * 1e6}] $edges]
            }
            set figures [dict get $done $gap $fo_mhz]
            set value [dict get $figures $figure]
            set margin [expr {$sense eq "max" ? $limit - $value : $value - $limit}]
            set held [dict get $worst $kind]
            if {$held eq {} || $margin < [dict get $held margin]} {
                dict set worst $kind [dict create margin $margin corner $corner row $name \
                    fo_mhz $fo_mhz gap_ps $gap figures $figures]
            }
            if {$kind eq "rejection"} {
                continue
            }
            set offset [expr {abs([dict get $figures offset_pct])}]
            set held [dict get $worst offset]
            if {$held eq {} || $offset > [dict get $held value]} {
                dict set worst offset [dict create value $offset corner $corner fo_mhz $fo_mhz]
            }
        }
    }
    return $worst
}

# Gate drive of the eight switches at the top of the tuning range, the
# greatest over the corners, in A
proc sizing::gate_drive {inputs width} {
    variable corners
    variable paths
    set fo [expr {[dict get $inputs fo_high.min] * 1e6}]
    set most 0
    foreach corner $corners {
        set charge [expr {[dict get $inputs $corner charge] * $width / [dict get $inputs width]}]
        set most [expr {max($most, $paths * $charge * $fo)}]
    }
    return $most
}

# MIM area of the sixteen halves in um2, from the characterised unit's
# capacitance per area
proc sizing::mim_area {inputs c} {
    variable paths
    lassign [dict get $inputs unit] width length
    expr {$paths * $c * 1e12 / [dict get $inputs tt unit_c] * $width * $length}
}

# Every (R, W) of the grids with its C within the MIM area limit, and its
# margins. Each design is {margin r width c worst}, the margin the lesser of
# loss and rejection.
proc sizing::designs {inputs} {
    variable r_grid
    variable w_grid
    set most [most_c $inputs]
    set designs {}
    foreach r $r_grid {
        foreach width $w_grid {
            set c [least_c $inputs $r $width]
            if {$c > $most} {
                continue
            }
            set worst [margins $inputs $r $c $width]
            set margin [expr {min([dict get $worst loss margin], [dict get $worst rejection margin])}]
            lappend designs [list $margin $r $width $c $worst]
        }
    }
    return $designs
}

# The chosen design, the runner-up and the design of widest margin. Only
# designs that keep margin_db at every corner and row and the centre offset
# within its row count. The result is kept for each set of inputs, because
# the search takes several seconds.
proc sizing::search {inputs} {
    variable margin_db
    variable searched
    if {[info exists searched] && [dict exists $searched $inputs]} {
        return [dict get $searched $inputs]
    }
    set designs [lmap design [designs $inputs] {
        if {![admits $design [dict get $inputs centre_offset.max]]} {
            continue
        }
        set design
    }]
    if {[llength $designs] == 0} {
        error "sizing: no design of the grids keeps $margin_db dB of margin within the MIM area limit"
    }
    set chosen [choose $designs]
    set others [lsearch -all -inline -exact -not $designs $chosen]
    set widest [lindex [lsort -real -decreasing -index 0 $designs] 0]
    set result [dict create chosen [design_dict $inputs $chosen] runner_up {} \
        widest [design_dict $inputs $widest]]
    if {[llength $others] > 0} {
        dict set result runner_up [design_dict $inputs [choose $others]]
    }
    dict set searched $inputs $result
    return $result
}

# 1 where a design keeps margin_db of loss and rejection margin and its
# centre offset within the row
proc sizing::admits {design offset_limit} {
    variable margin_db
    expr {[lindex $design 0] >= $margin_db
        && [dict get [lindex $design 4] offset value] <= $offset_limit}
}

proc sizing::design_dict {inputs design} {
    lassign $design margin r width c worst
    dict create r $r width $width c $c margin $margin worst $worst \
        drive [gate_drive $inputs $width] area [mim_area $inputs $c]
}

# The design of largest lesser margin, or among those within tie_db of it the
# one of least C. Each design is {margin r width c ...}.
proc sizing::choose {designs} {
    variable tie_db
    set best [lindex [lsort -real -decreasing -index 0 $designs] 0 0]
    set near {}
    foreach design $designs {
        if {[lindex $design 0] >= $best - $tie_db} {
            lappend near $design
        }
    }
    lindex [lsort -real -increasing -index 3 $near] 0
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc sizing::report {inputs result} {
    variable corners
    variable paths
    variable gap_ps
    variable edge_ps
    set design [dict get $result chosen]
    set r [dict get $design r]
    set c [dict get $design c]
    set width [dict get $design width]
    set top [dict get $inputs fo_high.min]
    set lines {}
    lappend lines "Sizes at tt, N = $paths"
    lappend lines [format "  %-22s %10.1f Ohm" "R" $r]
    lappend lines [format "  %-22s %10.3f pF" "C per path" [expr {$c * 1e12}]]
    lappend lines [format "  %-22s %10.1f um" "switch W" $width]
    lappend lines [format "  %-22s %10.1f ps, with gate edges of %.0f ps" "gap at half supply" $gap_ps $edge_ps]
    lappend lines ""
    lappend lines [format "First-order model, band at %.0f MHz" $top]
    lappend lines [format "%-12s %8s %8s %8s %8s %8s %8s %8s %8s %8s %8s" \
        Corner R_Ohm Ron_Ohm C_pF Cx_fF Gap_ps BW_MHz tau_ns Q_300 Q_400 Q_500]
    foreach corner $corners {
        lassign [corner $inputs $corner $r $c $width] resistance ron capacitance cx gap
        set row [format "%-12s %8.1f %8.2f %8.3f %8.1f %8.1f" $corner $resistance $ron \
            [expr {$capacitance * 1e12}] [expr {$cx * 1e15}] [expr {$gap * 1e12}]]
        set qs {}
        foreach fo {300e6 400e6 500e6} {
            set figures [analytic $resistance $ron $capacitance $cx $fo]
            lappend qs [format %8.1f [dict get $figures q]]
        }
        set figures [analytic $resistance $ron $capacitance $cx [expr {$top * 1e6}]]
        append row [format " %8.2f %8.1f " [dict get $figures bw_mhz] [dict get $figures tau_ns]] [join $qs " "]
        lappend lines $row
    }
    lappend lines ""
    set least [dict get $inputs phase_gap.min]
    lappend lines [format "Switched-RC model at %.0f MHz, loss and offset with a gap of %g ps,\
        rejection with %g ps" $top $least $gap_ps]
    lappend lines [format "%-12s %8s %8s %8s %8s" Corner Loss_dB Above_dB Below_dB Offset_%]
    foreach corner $corners {
        lassign [corner $inputs $corner $r $c $width $least] resistance ron capacitance cx gap
        set low [response $resistance $ron $capacitance $cx [expr {$top * 1e6}] $gap]
        lassign [corner $inputs $corner $r $c $width] resistance ron capacitance cx gap
        set designed [response $resistance $ron $capacitance $cx [expr {$top * 1e6}] $gap]
        lappend lines [format "%-12s %8.2f %8.2f %8.2f %8.3f" $corner [dict get $low il_db] \
            [dict get $designed rej_upper_db] [dict get $designed rej_lower_db] [dict get $low offset_pct]]
    }
    lappend lines ""
    set worst [dict get $design worst]
    foreach kind {loss rejection} {
        set held [dict get $worst $kind]
        set figures [dict get $held figures]
        lappend lines [format "Least %s margin %.2f dB, at %s and %s MHz with a gap of %g ps (row %s)" \
            $kind [dict get $held margin] [dict get $held corner] [format %.0f [dict get $held fo_mhz]] \
            [dict get $held gap_ps] [dict get $held row]]
        lappend lines [format "  %-22s %10.2f dB" "insertion loss" [dict get $figures il_db]]
        lappend lines [format "  %-22s %10.2f dB" "rejection" [dict get $figures rej_db]]
        lappend lines [format "  %-22s %10.3f %%" "centre offset" [dict get $figures offset_pct]]
    }
    set held [dict get $worst offset]
    lappend lines [format "Greatest centre offset %.3f %%, at %s and %s MHz" [dict get $held value] \
        [dict get $held corner] [format %.0f [dict get $held fo_mhz]]]
    lappend lines ""
    lappend lines [format "%-10s %8s %8s %8s %10s %12s %12s" Design R_Ohm C_pF W_um Margin_dB Drive_mA MIM_um2]
    foreach {name key} {chosen chosen runner-up runner_up widest widest} {
        set entry [dict get $result $key]
        if {$entry eq {}} {
            lappend lines [format "%-10s %s" $name "none"]
            continue
        }
        lappend lines [format "%-10s %8.1f %8.3f %8.1f %10.2f %12.3f %12.0f" $name \
            [dict get $entry r] [expr {[dict get $entry c] * 1e12}] [dict get $entry width] \
            [dict get $entry margin] [expr {[dict get $entry drive] * 1e3}] [dict get $entry area]]
    }
    lappend lines "Drive is the gate charge of the eight switches at [format %.0f $top] MHz,\
        the greatest over the corners, without the buffer chains."
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set inputs [sizing::read_inputs {*}$argv]
        puts [sizing::report $inputs [sizing::search $inputs]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
