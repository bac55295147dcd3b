# ==============================================================================
# state.test.tcl   settled states and the clocked bench runner
# ==============================================================================

source [file join $root benches clocked.tcl]

set state_dir   [file join $root build tests state]
set state_cases [file join $root tests cases state]
file delete -force $state_dir
file mkdir $state_dir

proc state_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc state_write {name text} {
    global state_dir
    set path [file join $state_dir $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set state_small     [state_text [file join $state_cases small.spice]]
set state_reordered [state_text [file join $state_cases reordered.spice]]
set state_nodes     {xdut.ck xdut.g0 xdut.x1.mid xdut.x2.mid}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

# Ports and the nets of the skipped core are left out, continuation lines
# are joined, and the ground net 0 is no node.
check  state_nodes_small {state::nodes $state_small} $state_nodes
check  state_nodes_ground {
    state::nodes [string map {"R1  MID VSS 1k" "R1  MID 0 1k"} $state_small]
} $state_nodes

fails  state_nodes_no_top {state::nodes [string map {npath_bpf other} $state_small]} \
    {NONE} {state: no subcircuit npath_bpf in the netlist}
fails  state_nodes_ports {
    state::nodes [string map {"X1  VCTRL CK VDD VSS stage" "X1  VCTRL CK VDD stage"} $state_small]
} {NONE} {state: xdut.x1 gives 3 nets to stage of 4 ports}
fails  state_nodes_kind {
    state::nodes [string map {"R1  MID VSS 1k" "Q1  MID VSS VDD npn"} $state_small]
} {NONE} {state: element line 'q1 mid vss vdd npn' is of no kind the state reads}
fails  state_nodes_short {
    state::nodes [string map {"R1  MID VSS 1k" "R1  MID"} $state_small]
} {NONE} {state: element line 'r1 mid' has too few fields}
fails  state_nodes_open {
    state::nodes [string map {".ends stage" ""} $state_small]
} {NONE} {state: .subckt filter_core inside stage}
fails  state_nodes_continuation {state::nodes "+ X1 A B stage\n$state_small"} \
    {NONE} {state: continuation line*}

# Case, spacing and the order of cells and lines do not count, a size does.
check  state_fingerprint_order {
    expr {[state::fingerprint $state_small] eq [state::fingerprint $state_reordered]}
} 1
check  state_fingerprint_size {
    expr {[state::fingerprint $state_small] eq
          [state::fingerprint [string map {w=2u w=2.5u} $state_small]]}
} 0
check  state_fingerprint_form {regexp {^[0-9a-f]{8}$} [state::fingerprint $state_small]} 1

# The committed states belong to the schematic of today.
set state_schematic {}
foreach path [lsort [glob [file join $root schematic *.spice]]] {
    append state_schematic [state_text $path] \n
}
set state_committed [lsort [glob -nocomplain [file join $root benches state *.ic]]]
check  state_committed_count {llength $state_committed} 21
foreach path $state_committed {
    check state_committed_[file rootname [file tail $path]] {
        state::usable [state::read $path] $state_schematic
    } 1
}

# ------------------------------------------------------------------------------
# State files
# ------------------------------------------------------------------------------

set state_voltages [dict create xdut.ck 1.2 xdut.g0 0 xdut.x1.mid 0.25 xdut.x2.mid 0.125 \
    xdut.xfc.x 0.3]
set state_figures  [dict create vdd 1.2 vctrl 0.48 fo_mhz 500.1 time 3.2e-07]
set state_good [state::text tt_500 "state of a test" $state_figures [state::fingerprint $state_small] \
    $state_voltages $state_nodes "a test"]

check  state_round_trip {
    set state [state::read [state_write good.ic $state_good]]
    list [dict get $state vdd] [dict get $state vctrl] [dict get $state fo_mhz] \
        [dict keys [dict get $state nodes]] [dict get $state nodes xdut.x2.mid] \
        [state::usable $state $state_small]
} [list 1.2 0.48 500.1 $state_nodes 0.125 1]

fails  state_text_no_voltage {
    state::text tt_500 test $state_figures 0 [dict remove $state_voltages xdut.g0] $state_nodes "a test"
} {NONE} {state: the run of state tt_500 has no voltage of node xdut.g0}
fails  state_text_no_figure {
    state::text tt_500 test [dict remove $state_figures time] 0 $state_voltages $state_nodes "a test"
} {NONE} {state: no time for the state tt_500}

fails  state_read_missing {state::read [file join $state_dir none.ic]} {NONE} {state: no state file none.ic}
fails  state_read_garbled {
    state::read [state_write garbled.ic [string map {".ic v(xdut.g0)=0" ".ic v(xdut.g0)=O"} $state_good]]
} {NONE} {state: voltage 'O' of xdut.g0 at garbled.ic:* is not a number}
fails  state_read_stray {
    state::read [state_write stray.ic "$state_good.nodeset v(xdut.ck)=1.2\n"]
} {NONE} {state: unreadable line at stray.ic:*}
fails  state_read_twice {
    state::read [state_write twice.ic "$state_good.ic v(xdut.ck)=1.1\n"]
} {NONE} {state: node xdut.ck given twice at twice.ic:*}
fails  state_read_no_netlist {
    state::read [state_write no_netlist.ic [regsub -line {^\* netlist .*$} $state_good {}]]
} {NONE} {state: no netlist in no_netlist.ic}
fails  state_read_bad_netlist {
    state::read [state_write bad_netlist.ic [regsub -line {^\* netlist .*$} $state_good {* netlist 12x}]]
} {NONE} {state: netlist '12x' at bad_netlist.ic:* is not readable}
fails  state_read_empty {
    state::read [state_write empty.ic [regsub -all -line {^\.ic .*$} $state_good {}]]
} {NONE} {state: no node voltages in empty.ic}

# A state of another netlist is refused. One of this netlist that names a
# node it lacks, or lacks one of its nodes, is damaged.
check  state_usable_other {
    state::usable [state::read [file join $state_dir good.ic]] [string map {w=2u w=2.5u} $state_small]
} 0
fails  state_usable_foreign {
    state::usable [state::read [state_write foreign.ic "$state_good.ic v(xdut.x3.mid)=0.1\n"]] $state_small
} {NONE} {state: the state names 1 nodes that the netlist lacks, first xdut.x3.mid}
fails  state_usable_lacking {
    state::usable [state::read [state_write lacking.ic \
        [regsub -line {^\.ic v\(xdut\.x1\.mid\).*$} $state_good {}]]] $state_small
} {NONE} {state: the state lacks 1 nodes of the command circuit, first xdut.x1.mid}

# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

# A binary raw file of points rows of the given values
proc state_raw {name flags names rows {cut 0}} {
    set header "Title: test\nPlotname: Transient Analysis\nFlags: $flags\n"
    append header "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach entry $names {
        lassign $entry variable type
        append header "\t$index\t$variable\t$type\n"
        incr index
    }
    append header "Binary:\n"
    set data {}
    foreach row $rows {
        append data [binary format q* $row]
    }
    set path [file join $::state_dir $name]
    set channel [open $path wb]
    puts -nonewline $channel [encoding convertto utf-8 $header]
    puts -nonewline $channel [string range $data 0 end-$cut]
    close $channel
    return $path
}

set state_names {{time time} {v(xdut.ck) voltage} {i(vdd) current} {v(xdut.x1.mid) voltage}}
check  state_raw_last {
    state::raw_last [state_raw last.raw real $state_names {{0 0 0 0} {1e-9 1.2 -1e-3 0.25} {2e-9 0.6 -2e-3 0.5}}]
} {xdut.ck 0.6 xdut.x1.mid 0.5}
fails  state_raw_cut {
    state::raw_last [state_raw cut.raw real $state_names {{0 0 0 0} {1e-9 1.2 -1e-3 0.25}} 8]
} {NONE} {state: cut.raw holds 56 bytes of data, not 2 points of 4 values}
fails  state_raw_complex {
    state::raw_last [state_raw complex.raw complex $state_names {{0 0 0 0}}]
} {NONE} {state: complex.raw has flags 'complex', not real}
fails  state_raw_missing {state::raw_last [file join $state_dir none.raw]} {NONE} {state: no raw file *none.raw}
fails  state_raw_ascii {
    state::raw_last [state_write ascii.raw "Title: test\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\t0\n"]
} {NONE} {state: ascii.raw is an ASCII raw file, not binary}

# ngspice's own raw file of an RC charged from 1 V, at the end of five time
# constants, where the capacitor holds 1 - exp(-5) of the step
check  state_raw_ngspice {
    set folder [file join $state_dir rc]
    file mkdir $folder
    set channel [open [file join $folder rc.sp] w]
    puts $channel "* rc.sp\nV1 in 0 1\nR1 in out 1k\nC1 out 0 1n\n.ic v(out)=0\n.control\nset num_threads=1"
    puts $channel "set filetype=binary\ntran 10n 5u 0 10n uic\nwrite rc.raw\n.endc\n.end"
    close $channel
    exec sh -c "cd '$folder' && OMP_NUM_THREADS=1 ngspice -b rc.sp >rc.log 2>&1"
    set last [state::raw_last [file join $folder rc.raw]]
    list [dict get $last in] [close_to [dict get $last out] [expr {1 - exp(-5)}] 2e-3]
} {1.0 1}

# ------------------------------------------------------------------------------
# Start of a clocked bench
# ------------------------------------------------------------------------------

check  clocked_start_state {
    lassign [clocked::start [file join $state_dir good.ic] $state_small 0 1.2] used ic start settle runs
    list $used [llength [split $ic \n]] $start $settle $runs
} [list 1 4 0.48 $clocked::settle_state $clocked::runs_state]
check  clocked_start_sample {
    lrange [clocked::start [file join $state_dir good.ic] $state_small 1 1.2] 2 end
} [list 0.48 $clocked::settle_sample 1]
check  clocked_start_other {
    set start [clocked::start [file join $state_dir good.ic] [string map {w=2u w=2.5u} $state_small] 0 1.2]
    list [lindex $start 0] [string match *xdut.xvco.hold* [lindex $start 1]] {*}[lrange $start 2 end]
} [list 0 1 0 $clocked::settle_kick $clocked::runs_kick]
check  clocked_start_none {
    set start [clocked::start [file join $state_dir none.ic] $state_small 1 1.2]
    list [lindex $start 0] [lindex $start end]
} {0 1}
fails  clocked_start_damaged {
    clocked::start [file join $state_dir lacking.ic] $state_small 0 1.2
} {NONE} {state: the state lacks 1 nodes*}

# A state of another supply is refused, as for a run at a crossing.
check  clocked_start_supply {
    lindex [clocked::start [file join $state_dir good.ic] $state_small 0 1.14] 0
} 0

# Pushing levels: both supplies at the nominal control, or none
proc state_level {name vdd vctrl} {
    global state_small state_voltages state_nodes
    state_write $name.ic [state::text $name level [dict create vdd $vdd vctrl $vctrl fo_mhz 500 \
        time 3e-7] [state::fingerprint $state_small] $state_voltages $state_nodes "a test"]
}
check  clocked_levels_found {
    state_level good_above 1.26 0.48
    state_level good_below 1.14 0.48
    dict keys [clocked::levels [file join $state_dir good.ic] $state_small 1.2]
} {nominal above below}
check  clocked_levels_control {
    state_level good_below 1.14 0.481
    clocked::levels [file join $state_dir good.ic] $state_small 1.2
} {}
check  clocked_levels_supply {
    state_level good_below 1.15 0.48
    clocked::levels [file join $state_dir good.ic] $state_small 1.2
} {}
check  clocked_levels_missing {
    file delete [file join $state_dir good_below.ic]
    clocked::levels [file join $state_dir good.ic] $state_small 1.2
} {}

check  clocked_deck {
    set path [state_write bench.sp "* bench.sp   test\n.param a = 1\nX1 a b c\n.END\n* after"]
    clocked::deck $path head.spice cells.spice ".ic v(x)=1" [dict create a 2 vdd 1.2]
} "* bench.sp   test\n.include head.spice\n.include cells.spice\n.param a = 1\nX1 a b c\n.ic v(x)=1\n.param a=2\n.param vdd=1.2\n.end\n"

# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

# At 2 % a sample keeps its gap. Just past it, either way, the gap fails
# and the measured one is printed apart.
foreach {name error kept} {at 2.0 1 past 2.01 0 below -2.01 0 inside -1.5 1} {
    check clocked_sample_$name {
        set figures [clocked::sample_check phases [dict create tune_error_pct $error gap_ps 12.5 fo_mhz 500]]
        list [dict get $figures gap_ps] [dict exists $figures gap_ps_measured]
    } [expr {$kept ? {12.5 0} : {-1000 1}}]
}
fails  clocked_sample_kind {clocked::sample_check current {tune_error_pct 0 idd_ma 3}} \
    {NONE} {clocked: no sample rule for bench current}
fails  clocked_run_kind {clocked::run tones} {NONE} {clocked: bench 'tones' is not one of phases, current, pushing}
fails  clocked_run_env {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    try {
        clocked::run phases
    } finally {
        array set env $saved
    }
} {NONE} {clocked: SIGNOFF_DIR is not set}
