# ==============================================================================
# state_post.tcl   settled state of one run of bench settle
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] clock_post.tcl]
source [file join [file dirname [file normalize [info script]]] state.tcl]

# The run's phases, its tuning and the voltages of the command circuit at
# its last time point, written to state.dict for char/state.tcl
namespace eval state_post {}

proc state_post::run {folder} {
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach name {vctrl_v tune_error_pct} {
        if {![regexp -line "^$name = (\\S+)\$" $log - value] || ![string is double -strict $value]} {
            error "state: no $name in the ngspice output"
        }
        dict set figures $name $value
    }

    set plan [clock::read_plan [file join $folder settle.plan] {fo_mhz vdd from to} {}]
    set wave [clock::read_wave [file join $folder settle.dat]]
    set phases [clock::phases $wave $clock_post::phase_names [clock_post::one $plan vdd] \
        [clock_post::one $plan from] [clock_post::one $plan to]]
    # A state whose phases stop or run out of order is still the settled
    # state of that supply and control, and the benches that start from it
    # print the failure.

    set channel [open [file join $folder cells.spice]]
    set netlist [read $channel]
    close $channel
    set raw [file join $folder settle.raw]
    set voltages [state::raw_last $raw]
    file delete $raw
    set nodes [state::nodes $netlist]
    set kept [dict create]
    foreach node $nodes {
        if {![dict exists $voltages $node]} {
            error "state: the settle run has no voltage of node $node"
        }
        dict set kept $node [dict get $voltages $node]
    }

    set channel [open [file join $folder state.dict] w]
    puts $channel [dict create netlist [state::fingerprint $netlist] \
        vctrl [dict get $figures vctrl_v] fo_mhz [dict get $phases fo_mhz] \
        time [clock_post::one $plan to] nodes $nodes voltages $kept]
    close $channel
    return [dict merge $figures [dict filter $phases key fo_mhz gap_ps width_pct in_order] \
        [dict create state_nodes [llength $nodes]]]
}

try {
    if {![info exists env(SIGNOFF_DIR)]} {
        error "state: SIGNOFF_DIR is not set"
    }
    set figures [state_post::run $env(SIGNOFF_DIR)]
} on error message {
    puts stderr $message
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
