# ==============================================================================
# startup_stop.tcl   whether a start of benches/startup.sp is over
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] clock.tcl]

# The columns that measure/clock_post.tcl reads
set ring_names  {v(xdut.r0p) v(xdut.r0n)}
set phase_names {v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3)
                 v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# The answer is an ASCII raw file that the deck loads as a plot of one
# vector, over. It is deleted first, so that a rule that cannot run leaves
# the deck nothing to load, and the run fails.
try {
    if {$argc != 1 || ![regexp {^\w+$} [lindex $argv 0]]} {
        error "clock: usage: startup_stop.tcl CASE"
    }
    set case   [lindex $argv 0]
    set answer [file join [pwd] startup_$case.raw]
    file delete $answer
    set start [clock::start [pwd] $case $ring_names $phase_names]
} on error message {
    puts stderr $message
    exit 1
}

set channel [open $answer w]
puts $channel "Title: startup_stop.tcl\nDate: -\nPlotname: startup_stop\nFlags: real"
puts $channel "No. Variables: 1\nNo. Points: 1\nVariables:\n\t0\tover\tvoltage\nValues:"
puts $channel " 0\t[dict get $start over]"
close $channel

puts [format "startup_stop: %s at %.1f ns, settled %d, order %d %d, over %d" $case \
    [dict get $start stop_ns] [dict get $start settled] [dict get $start order_early] \
    [dict get $start order_late] [dict get $start over]]
