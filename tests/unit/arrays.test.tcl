# ==============================================================================
# arrays.test.tcl   filter-core arrays, routes, centroid and dummy ring
# ==============================================================================

set mim_box {0 0 100000 80000}

# Path groups of the filter core: array wiring under C<k>, bank pin under S<k>
proc path_groups {} {
    set groups {}
    for {set k 0} {$k < 8} {incr k} {
        dict set groups path$k [list C$k S$k]
    }
    return $groups
}

proc path_nets {} {
    return {C0 C1 C2 C3 C4 C5 C6 C7}
}

# Route table with length (nm) added to one net's layer
proc lengthened {table net layer length} {
    dict set table $net $layer [expr {[dict get $table $net $layer] + $length}]
    return $table
}

# Route table with one net's layer taken out
proc without {table net layer} {
    dict unset table $net $layer
    return $table
}

# Labels with the texts of two labels exchanged
proc swapped_labels {labels first second} {
    set a [lsearch -index 0 -exact $labels $first]
    set b [lsearch -index 0 -exact $labels $second]
    set text_a [lindex $labels $a 0]
    lset labels $a 0 [lindex $labels $b 0]
    lset labels $b 0 $text_a
    return $labels
}

# ------------------------------------------------------------------------------
# Rule limits, one step of grid on each side
# ------------------------------------------------------------------------------

# The least strip side is MIM.a with the top-plate contact inset on both ends.
fails  ring_box_small   {blotile::mim_ring {0 0 1255 50000}}               {BLOTILE RULE MIM.d} {*too small*}
check  ring_box_at      {dict exists [blotile::mim_ring {0 0 1260 50000} -width 1.64 -space 1.64] outer} 1
fails  ring_box_flat    {blotile::mim_ring {0 0 50000 1255}}               {BLOTILE RULE MIM.d} {*too small*}
fails  ring_space_under {blotile::mim_ring $mim_box -space 1.635}          {BLOTILE RULE TM1.b} *TM1.b*
check  ring_space_at    {dict exists [blotile::mim_ring $mim_box -space 1.64] outer} 1
fails  ring_width_under {blotile::mim_ring $mim_box -width 1.635}          {BLOTILE RULE TM1.a} *TM1.a*
check  ring_width_at    {dict exists [blotile::mim_ring $mim_box -width 1.64] outer} 1
fails  ring_strip_large {blotile::mim_ring {0 0 1406255 2000}}             {BLOTILE RULE MIM.g} *MIM.g*
check  ring_strip_at    {dict exists [blotile::mim_ring {0 0 1406250 2000}] outer} 1
fails  ring_box_garbled {blotile::mim_ring {0 0 5000}}                     {BLOTILE PARAM} *x1*

fails  cap_gap_under    {blotile::cap_array -gap 1.635}                    {BLOTILE RULE TM1.b} *TM1.b*
fails  cap_gap_plates   {blotile::cap_array -gap 1.795}                    {BLOTILE RULE Mn.f} *Mn.f*
check  cap_gap_at       {dict exists [blotile::cap_array -gap 1.8] ports} 1
fails  cap_track_under  {blotile::cap_array -track 1.63}                   {BLOTILE RULE TM1.a} *TM1.a*
fails  cap_unit_large   {blotile::cap_array -w 75.0 -l 75.005}             {BLOTILE RULE MIM.g} *MIM.g*
fails  bank_strap_under {blotile::switch_bank -strap 1.63}                 {BLOTILE RULE TM1.a} *TM1.a*
fails  bank_gap_under   {blotile::switch_bank -gap 0.17}                   {BLOTILE RULE M1.b} *M1.b*
fails  res_gap_under    {blotile::res_array -gap 0.79}                     {BLOTILE RULE EXTB.c} *EXTB.c*
check  res_gap_at       {dict exists [blotile::res_array -gap 0.8] X} 1

fails  wire_odd_width   {blotile::wire N metal4 3005 {{0 0} {0 1000}}}     {BLOTILE RULE grid} *even*
fails  wire_diagonal    {blotile::wire N metal4 3000 {{0 0} {1000 1000}}}  {BLOTILE GEOMETRY} *Manhattan*
fails  wire_one_point   {blotile::wire N metal4 3000 {{0 0}}}              {BLOTILE PARAM} {*two points*}

# ------------------------------------------------------------------------------
# Placement of the halves
# ------------------------------------------------------------------------------

check  halves_mirrored  {
    lsort -unique [lmap k {0 1 2 3 4 5 6 7} {
        lassign [blotile::cap_halves $k] a b
        expr {[lindex $a 0] + [lindex $b 0] == 3 && [lindex $a 1] + [lindex $b 1] == 3}
    }]
} 1
check  halves_distinct  {
    llength [lsort -unique [concat {*}[lmap k {0 1 2 3 4 5 6 7} {blotile::cap_halves $k}]]]
} 16
check  slots_distinct   {
    set slots {}
    foreach column {0 1 2 3} {
        foreach row {0 1 2 3} {
            lappend slots [blotile::cap_slot $column $row]
        }
    }
    llength [lsort -unique $slots]
} 16

# ------------------------------------------------------------------------------
# Common centroid
# ------------------------------------------------------------------------------

# The core of the default array is 4 x 47.6 um of halves, two channels of
# 9 x 1.64 um + 8 x 3 um and a 2 um gap wide (269.92 um), and 4 x 60 um and
# three 2 um gaps high (246 um).
check  centroid_shared  {
    blotile::cap_array
    lsort -unique [dict values [blotile::common_centroid [blotile::shapes mimcap] [blotile::labels] [path_nets]]]
} {{134960.0 123000.0}}

# Halves of two paths exchanged, once with the reference path among them
check  centroid_swapped {
    blotile::cap_array
    set labels [swapped_labels [blotile::labels] C0 C1]
    catch {blotile::common_centroid [blotile::shapes mimcap] $labels [path_nets]} message options
    list [lindex [dict get $options -errorcode] 1] [string match {*C0 at*} $message]
} {CENTROID 1}
check  centroid_swapped_late {
    blotile::cap_array
    set labels [swapped_labels [blotile::labels] C5 C3]
    catch {blotile::common_centroid [blotile::shapes mimcap] $labels [path_nets]} message options
    lindex [dict get $options -errorcode] 1
} CENTROID

# Two pieces a net: A about the origin, B about the point dx dy
proc centroid_case {dx {dy 0}} {
    set shapes [list {mimcap -2500 -500 -1500 500} {mimcap 1500 -500 2500 500} \
        [list mimcap [expr {$dx - 500}] [expr {$dy + 1500}] [expr {$dx + 500}] [expr {$dy + 2500}]] \
        [list mimcap [expr {$dx - 500}] [expr {$dy - 2500}] [expr {$dx + 500}] [expr {$dy - 1500}]]]
    set labels [list {A metal6 -2010 -10 -1990 10 {}} {A metal6 1990 -10 2010 10 {}} \
        [list B metal6 [expr {$dx - 10}] [expr {$dy + 1990}] [expr {$dx + 10}] [expr {$dy + 2010}] {}] \
        [list B metal6 [expr {$dx - 10}] [expr {$dy - 2010}] [expr {$dx + 10}] [expr {$dy - 1990}] {}]]
    return [list $shapes $labels]
}
check  centroid_at_tolerance {
    lassign [centroid_case 5] shapes labels
    dict get [blotile::common_centroid $shapes $labels {A B} 5] B
} {5.0 0.0}
fails  centroid_past_tolerance {
    lassign [centroid_case 10] shapes labels
    blotile::common_centroid $shapes $labels {A B} 5
} {BLOTILE CENTROID} {*B has*}
check  centroid_past_reversed {
    lassign [centroid_case -10] shapes labels
    catch {blotile::common_centroid $shapes $labels {B A} 5} message options
    list [lindex [dict get $options -errorcode] 1] [string match {*A has*} $message]
} {CENTROID 1}

# Default tolerance of 5 nm, met exactly and passed by 0.1 nm
check  centroid_default_at {
    lassign [centroid_case 5] shapes labels
    dict get [blotile::common_centroid $shapes $labels {A B}] B
} {5.0 0.0}
fails  centroid_default_past {
    lassign [centroid_case 5.1] shapes labels
    blotile::common_centroid $shapes $labels {A B}
} {BLOTILE CENTROID} {*B has*}
check  centroid_diagonal_at {
    lassign [centroid_case 3 4] shapes labels
    dict get [blotile::common_centroid $shapes $labels {A B}] B
} {3.0 4.0}
fails  centroid_diagonal_past {
    lassign [centroid_case 3 4.1] shapes labels
    blotile::common_centroid $shapes $labels {A B}
} {BLOTILE CENTROID} {*B has*}

# A 2 um x 1 um piece about the origin and a 1 um square about 3 um, 1.5 um
# weigh 2 to 1, so the centroid is at 1 um, 0.5 um.
check  centroid_unequal_areas {
    set shapes {{mimcap -1000 -500 1000 500} {mimcap 2500 1000 3500 2000}}
    set labels {{A metal6 -10 -10 10 10 {}} {A metal6 2990 1490 3010 1510 {}}}
    list [blotile::centroids $shapes $labels A] [blotile::centroids [lreverse $shapes] $labels A]
} {{A {1000.0 500.0}} {A {1000.0 500.0}}}

set centroid_labels {{A metal6 -10 -10 10 10 {}} {B metal6 990 -10 1010 10 {}}}
fails  centroid_two_nets {
    blotile::centroids [list {mimcap -2000 -500 2000 500}] $centroid_labels {A B}
} {BLOTILE GEOMETRY} {*holds nets A, B*}
fails  centroid_no_shape {
    blotile::centroids [list {mimcap -100 -100 100 100}] $centroid_labels {A B}
} {BLOTILE GEOMETRY} {*no shape of net B*}

# ------------------------------------------------------------------------------
# Dummy ring
# ------------------------------------------------------------------------------

check  ring_closed      {
    set ring [blotile::mim_ring $mim_box]
    blotile::ring_closed [dict get $ring strips] $mim_box 2000
} 1
check  ring_strip_deleted {
    set ring [blotile::mim_ring $mim_box]
    set strips [dict get $ring strips]
    lmap k {0 1 2 3} {blotile::ring_closed [lreplace $strips $k $k] $mim_box 2000}
} {0 0 0 0}
check  ring_strip_moved {
    set ring [blotile::mim_ring $mim_box]
    set strips [dict get $ring strips]
    lset strips 2 [blotile::shifted [lindex $strips 2] -5 0]
    blotile::ring_closed $strips $mim_box 2000
} 0
check  array_ring_closed {
    set array [blotile::cap_array]
    blotile::ring_closed [dict get $array ring strips] [dict get $array core] 2000
} 1
check  array_ring_strip_deleted {
    set array [blotile::cap_array]
    blotile::ring_closed [lrange [dict get $array ring strips] 1 end] [dict get $array core] 2000
} 0

# ------------------------------------------------------------------------------
# Route-length match
# ------------------------------------------------------------------------------

# 10 um up and 5 um across on one wire and 2 um up on another make 17 um of
# centre line. The boxes run half a width past each end.
check  routes_bent_wire {
    set boxes [blotile::wire N metal4 3000 {{0 0} {0 10000} {5000 10000}}]
    blotile::wire N metal4 3000 {{5000 10000} {5000 12000}}
    list [dict get [blotile::route_table] N metal4] $boxes
} {17000 {{-1500 -1500 1500 11500} {-1500 8500 6500 11500}}}
# Two via stacks of one net count 2
check  routes_stack_count {
    blotile::wire_stack N {0 0 3000 3000} 4 6
    blotile::wire_stack N {0 10000 3000 13000} 4 6
    blotile::route_table
} {N {stack46 2}}

blotile::use_backend record
blotile::filter_core
set core_table [blotile::route_table]

check  routes_array     {
    blotile::cap_array
    set groups {}
    foreach net [path_nets] {
        dict set groups $net $net
    }
    llength [lsort -unique [dict values [blotile::route_match [blotile::route_table] $groups 0]]]
} 1
check  routes_core      {
    llength [lsort -unique [dict values [blotile::route_match $core_table [path_groups] 0]]]
} 1
check  routes_core_layers {
    lsort [dict keys [dict get [blotile::route_match $core_table [path_groups] 0] path0]]
} {metal4 metal6 stack46}

# One route lengthened by 5 um, on the first path and on a later one
fails  routes_first_long {
    blotile::route_match [lengthened $core_table C0 metal6 5000] [path_groups]
} {BLOTILE ROUTE} {*metal6 differs*path0*}
fails  routes_late_long {
    blotile::route_match [lengthened $core_table C6 metal4 5000] [path_groups]
} {BLOTILE ROUTE} {*metal4 differs*path6*}
fails  routes_late_short {
    blotile::route_match [lengthened $core_table S3 metal4 -5000] [path_groups]
} {BLOTILE ROUTE} {*metal4 differs*against*path3*}
check  routes_at_tolerance {
    dict size [blotile::route_match [lengthened $core_table C2 metal6 100] [path_groups] 100]
} 8
fails  routes_past_tolerance {
    blotile::route_match [lengthened $core_table C2 metal6 105] [path_groups] 100
} {BLOTILE ROUTE} *metal6*
check  routes_default_at {
    dict size [blotile::route_match [lengthened $core_table C2 metal6 100] [path_groups]]
} 8
fails  routes_default_past {
    blotile::route_match [lengthened $core_table C2 metal6 105] [path_groups]
} {BLOTILE ROUTE} *metal6*
fails  routes_extra_via {
    blotile::route_match [lengthened $core_table C4 stack46 1] [path_groups] 100000
} {BLOTILE ROUTE} *stack46*

# A layer on some paths and not on others, the first path short of it, a
# later one, and one path alone with it
fails  routes_first_no_metal6 {
    blotile::route_match [without $core_table C0 metal6] [path_groups]
} {BLOTILE ROUTE} {*path0 has no metal6, which path7 has*}
fails  routes_late_no_stack {
    blotile::route_match [without $core_table C6 stack46] [path_groups]
} {BLOTILE ROUTE} {*path6 has no stack46, which path7 has*}
fails  routes_lone_metal5 {
    set table $core_table
    dict set table C4 metal5 2000
    blotile::route_match $table [path_groups]
} {BLOTILE ROUTE} {*path0 has no metal5, which path4 has*}

# A layer shorter than the tolerance still has to be on every path.
fails  routes_lone_short_metal5 {
    set table $core_table
    dict set table C4 metal5 50
    blotile::route_match $table [path_groups]
} {BLOTILE ROUTE} {*path0 has no metal5, which path4 has*}

# Path 3 without its whole Metal4 run, from the array and from the bank
fails  routes_no_metal4 {
    blotile::route_match [without [without $core_table C3 metal4] S3 metal4] [path_groups]
} {BLOTILE ROUTE} {*path3 has no metal4, which path7 has*}

fails  routes_missing_net {
    blotile::route_match [dict remove $core_table S5] [path_groups]
} {BLOTILE ROUTE} {*S5 of path5 has no route*}
fails  routes_one_group {
    blotile::route_match {C0 {metal6 10}} {path0 C0}
} {BLOTILE PARAM} *two*

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

check  core_ports       {
    lsort [dict keys [dict get [blotile::filter_core] ports]]
} [lsort {VIN VOUT G0 G1 G2 G3 G4 G5 G6 G7 VDD VSS}]
check  bank_gates_in_order {
    set bank [blotile::switch_bank]
    set xs [lmap k {0 1 2 3 4 5 6 7} {lindex [dict get $bank G$k] 1 0}]
    expr {$xs eq [lsort -integer -increasing $xs]}
} 1
check  array_pins_two   {
    lsort -unique [lmap k {0 1 2 3 4 5 6 7} {llength [dict get [blotile::cap_array] ports C$k]}]
} 2
