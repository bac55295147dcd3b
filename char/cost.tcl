# ==============================================================================
# cost.tcl   loop settling and simulation cost of npath_bpf
# ==============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure clock.tcl]

namespace eval cost {
    variable root $::root
    variable build [file join $::root build cost]
    variable decks [file join $::root char cost]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable parallel 3

    # Settling runs: supply step, start of the step and end of the run
    variable vdd_step   60m
    variable step_start 300e-9
    variable step_stop  2500e-9
    variable bands      {0.05 0.01}
    variable fit_delay  200e-9

    # Cost runs: two lengths from the same start, and the window of the clock
    variable short 250e-9
    variable long  350e-9
    variable clock_from 150e-9

    # The ff_cold table starts at 553 MHz because no phase switches below
    # VCTRL = 0.4 V there. Its ring still runs, so these two points come from
    # the ring alone (fourth review: 299.4 MHz at 0.1 V, 476.4 MHz at 0.3 V).
    variable ring_only {ff_cold {0.1 299.4 0.3 476.4}}

    # At ff_cold and 500 MHz (0.33 V, below the table) the phases switch at
    # the corner's supply and 60 mV below it but stop 60 mV above it, so CK
    # stops and the start-up bypass closes again. The table's first point
    # (553 MHz at 0.4 V) gives the block with its phases running.
    variable settle_targets {tt {500 300} ss_hot {500 300} ff_cold {500 553}}
}

# ------------------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------------------

# MOSFET instances of each subcircuit of the schematic folder, with those of
# its subcircuits counted in. An instance with ng > 1 is one instance.
proc cost::mosfets {folder} {
    set body {}
    foreach path [glob -directory $folder *.spice] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set text [regsub -all {\n\+} $text " "]
        set current {}
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} $line]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set current [lindex $words 1]
                dict set body $current {}
            } elseif {$first eq ".ends"} {
                set current {}
            } elseif {$current ne {} && [string match x* $first]} {
                set model [lindex [lsearch -inline -all -not -regexp $words {=}] end]
                dict lappend body $current $model
            }
        }
    }
    set counts {}
    foreach name [dict keys $body] {
        dict set counts $name [cost::count_in $body $name {}]
    }
    return $counts
}

proc cost::count_in {body name path} {
    if {$name in $path} {
        error "cost: subcircuit $name contains itself"
    }
    set total 0
    foreach model [dict get $body $name] {
        if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
            incr total
        } elseif {[dict exists $body $model]} {
            incr total [count_in $body $model [concat $path $name]]
        }
    }
    return $total
}

# Instances of each part of the block, as the rows of the cost tables
proc cost::parts {folder} {
    set counts [mosfets $folder]
    foreach name {vco xor_bank filter_core delay_cell cml2cmos xor2 inv_buf inv_pre
            inv_drive npath_bpf} {
        if {![dict exists $counts $name]} {
            error "cost: no subcircuit $name under $folder"
        }
    }
    set ring [expr {8 * [dict get $counts delay_cell]}]
    set chain [expr {[dict get $counts inv_buf] + [dict get $counts inv_pre] \
        + [dict get $counts inv_drive]}]
    return [dict create \
        ring         $ring \
        bias         [expr {[dict get $counts vco] - $ring}] \
        converters   [expr {8 * [dict get $counts cml2cmos]}] \
        gates        [expr {8 * [dict get $counts xor2]}] \
        chains       [expr {8 * $chain + [dict get $counts inv_buf]}] \
        vco          [dict get $counts vco] \
        xor_bank     [dict get $counts xor_bank] \
        filter_core  [dict get $counts filter_core] \
        npath_bpf    [dict get $counts npath_bpf]]
}

# ------------------------------------------------------------------------------
# Control voltage from the committed table
# ------------------------------------------------------------------------------

proc cost::table {path} {
    variable number
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table {}
    foreach line [split $text \n] {
        if {[regexp {^compose tab_([vf])_(\w+) values (.*)$} $line - kind corner values]} {
            foreach value $values {
                if {![regexp $number $value]} {
                    error "cost: '$value' in tab_${kind}_$corner is not a number"
                }
            }
            dict set table $corner $kind $values
        }
    }
    return $table
}

# Linear between the two points around the target, as tune.ctl does. A
# target outside the points is an error, not a clamp.
proc cost::control {volts frequencies target} {
    if {[llength $volts] != [llength $frequencies] || [llength $volts] < 2} {
        error "cost: table of [llength $volts] volts and [llength $frequencies] frequencies"
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {!($f1 > $f0)} {
            error "cost: table does not rise from $f0 MHz to $f1 MHz"
        }
    }
    foreach v0 [lrange $volts 0 end-1] v1 [lrange $volts 1 end] \
            f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {$target >= $f0 && $target <= $f1} {
            return [expr {$v0 + double($target - $f0) / ($f1 - $f0) * ($v1 - $v0)}]
        }
    }
    error "cost: $target MHz is outside the table ([lindex $frequencies 0] to [lindex $frequencies end] MHz)"
}

proc cost::vctrl {corner target} {
    variable root
    return [vctrl_from [table [file join $root benches vco_table.inc]] $corner $target]
}

# Ring-only points are used only below the table's first control voltage.
proc cost::vctrl_from {table corner target} {
    variable ring_only
    if {![dict exists $table $corner v] || ![dict exists $table $corner f]} {
        error "cost: no table for $corner"
    }
    set volts [dict get $table $corner v]
    set frequencies [dict get $table $corner f]
    if {[dict exists $ring_only $corner]} {
        set below_v {}
        set below_f {}
        dict for {volt frequency} [dict get $ring_only $corner] {
            if {$volt < [lindex $volts 0]} {
                lappend below_v $volt
                lappend below_f $frequency
            }
        }
        set volts [concat $below_v $volts]
        set frequencies [concat $below_f $frequencies]
    }
    return [control $volts $frequencies $target]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Model lines and flattened cells of every corner, from signoff's own deck
proc cost::headers {corners} {
    variable root
    cd $root
    exec signoff sim [file join char cost cost.toml] header --corner [join $corners ,] \
        --schematic --samples 0 -j [llength $corners] >@ stdout 2>@ stderr
}

proc cost::header_folder {corner} {
    variable root
    set folder [file join $root build signoff cost.sim.header spec header $corner]
    if {![file isfile [file join $folder run.sp]]} {
        error "cost: no header run at $corner in $folder"
    }
    return $folder
}

# A run folder holds signoff's header up to its cells, the deck without its
# title line, the parameters and options of the run, the cells and the kit's
# .spiceinit.
proc cost::prepare {name corner deck settings} {
    variable build
    variable decks
    global env
    set source [header_folder $corner]
    set folder [file join $build $name]
    file delete -force $folder
    file mkdir $folder

    set channel [open [file join $source run.sp] r]
    set header {}
    foreach line [split [read $channel] \n] {
        lappend header $line
        if {[string match -nocase {.include cells.spice*} $line]} {
            break
        }
    }
    close $channel
    if {![string match -nocase {.include cells.spice*} [lindex $header end]]} {
        error "cost: header of $corner does not include cells.spice"
    }

    set channel [open [file join $decks $deck] r]
    set body [lrange [split [string trimright [read $channel]] \n] 1 end]
    close $channel
    if {[string tolower [lindex $body end]] ne ".end"} {
        error "cost: deck $deck does not end with .end"
    }
    set lines [concat $header [lrange $body 0 end-1]]
    dict for {key value} $settings {
        if {$key eq "options"} {
            lappend lines ".options $value"
        } else {
            lappend lines ".param $key = $value"
        }
    }
    lappend lines .end

    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    file copy [file join $source cells.spice] $folder
    file copy [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    return $folder
}

# Runs the folders, at most $parallel at once, each ngspice in one thread
# under /usr/bin/time. The load average is kept at the start and the end of
# each run, because other jobs share the machine.
proc cost::run {folders} {
    variable parallel
    set waiting $folders
    set running {}
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $parallel && [llength $waiting] > 0} {
            set waiting [lassign $waiting folder]
            file delete [file join $folder rc]
            set script {cat /proc/loadavg > load.txt
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 /usr/bin/time -v ngspice -b run.sp > run.log 2> time.log
code=$?
cat /proc/loadavg >> load.txt
echo $code > rc}
            exec sh -c "cd '$folder' && $script" &
            lappend running $folder
            puts "cost: started [file tail $folder]"
        }
        after 2000
        set still {}
        foreach folder $running {
            if {[file exists [file join $folder rc]]} {
                puts "cost: ended [file tail $folder]"
            } else {
                lappend still $folder
            }
        }
        set running $still
    }
    foreach folder $folders {
        result $folder
    }
}

# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

proc cost::read_file {path} {
    if {![file isfile $path]} {
        error "cost: no file $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# CPU time and ngspice's rusage counters of a finished run. A run that failed
# or printed no counters is an error.
proc cost::result {folder} {
    variable number
    set name [file tail $folder]
    set code [string trim [read_file [file join $folder rc]]]
    if {$code ne "0"} {
        error "cost: run $name ended with code $code"
    }
    set log [read_file [file join $folder run.log]]
    if {[regexp -line {^Error.*$|^.*[Ee]rror on line.*$} $log message]} {
        error "cost: run $name: $message"
    }
    set result [usage $log $name]
    set timing [read_file [file join $folder time.log]]
    foreach {key label} {user {User time \(seconds\)} system {System time \(seconds\)}} {
        if {![regexp -line "^\\s*$label: (\\S+)" $timing - value] || ![regexp $number $value]} {
            error "cost: no [string tolower $key] time in time.log of $name"
        }
        dict set result $key $value
    }
    dict set result cpu [expr {[dict get $result user] + [dict get $result system]}]
    set load [regexp -all -inline {\S+} [read_file [file join $folder load.txt]]]
    dict set result load [list [lindex $load 0] [lindex $load 5]]
    return $result
}

proc cost::usage {log name} {
    variable number
    set keys {
        points      {Transient timepoints}
        accepted    {Accepted timepoints}
        rejected    {Rejected timepoints}
        iterations  {Transient iterations}
        load_time   {Transient load time}
        analysis    {Total analysis time \(seconds\)}
        equations   {Circuit Equations}
    }
    set result {}
    foreach {key label} $keys {
        set values [regexp -all -line -inline "^$label = (\\S+)" $log]
        if {[llength $values] == 0} {
            error "cost: no '[string map {\\ {}} $label]' in the log of $name"
        }
        set value [lindex $values end]
        if {![regexp $number $value]} {
            error "cost: '[string map {\\ {}} $label]' of $name is '$value'"
        }
        dict set result $key $value
    }
    return $result
}

# Fo from the ring's rising differential crossings, twice the ring frequency
proc cost::fo_mhz {folder from to} {
    set wave [clock::read_wave [file join $folder wave.dat]]
    set time [clock::column $wave time]
    set rises [clock::crossings $time [clock::column $wave ring] 0 rise $from $to]
    if {[llength $rises] < 11} {
        error "cost: [llength $rises] ring crossings in [file tail $folder], 11 needed"
    }
    expr {2e-6 / [clock::mean_period $rises]}
}

# Cost of the stretch between two runs of different length from one start
proc cost::difference {short_run long_run span_ns} {
    if {!($span_ns > 0)} {
        error "cost: span of $span_ns ns"
    }
    set delta {}
    foreach key {cpu points accepted rejected iterations load_time} {
        dict set delta $key [expr {[dict get $long_run $key] - [dict get $short_run $key]}]
    }
    if {!([dict get $delta cpu] > 0) || !([dict get $delta points] > 0)} {
        error "cost: the longer run took no more ([dict get $delta cpu] s, [dict get $delta points] points)"
    }
    set per_iteration [expr {double([dict get $long_run cpu]) / [dict get $long_run iterations]}]
    return [dict create \
        ms_per_ns         [expr {1e3 * [dict get $delta cpu] / $span_ns}] \
        ms_per_ns_rate    [expr {1e3 * $per_iteration * [dict get $delta iterations] / $span_ns}] \
        ms_per_iteration  [expr {1e3 * $per_iteration}] \
        points_per_ns     [expr {double([dict get $delta points]) / $span_ns}] \
        rejected_share    [expr {double([dict get $delta rejected]) / [dict get $delta points]}] \
        iterations_per_pt [expr {double([dict get $delta iterations]) / [dict get $delta points]}] \
        load_share        [expr {[dict get $delta load_time] / [dict get $delta cpu]}] \
        iterations_per_ns [expr {double([dict get $delta iterations]) / $span_ns}]]
}

# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

# Per ring period: the mid time, Fo and the mean of each named column over
# that period. Means are taken over the samples by the trapezoid rule.
proc cost::periods {wave columns} {
    set time [clock::column $wave time]
    set ring [clock::column $wave ring]
    set rises [clock::crossings $time $ring 0 rise [lindex $time 0] [lindex $time end]]
    if {[llength $rises] < 3} {
        error "cost: [llength $rises] ring crossings, the ring has stopped"
    }
    set series {}
    foreach column $columns {
        set values [clock::column $wave $column]
        set integral 0.0
        set index 0
        set count [llength $time]
        set means {}
        set previous {}
        foreach edge $rises {
            while {$index + 1 < $count && [lindex $time $index+1] <= $edge} {
                set t0 [lindex $time $index]
                set t1 [lindex $time $index+1]
                set integral [expr {$integral + 0.5 * ([lindex $values $index] \
                    + [lindex $values $index+1]) * ($t1 - $t0)}]
                incr index
            }
            # part sample up to the edge
            set t0 [lindex $time $index]
            set v0 [lindex $values $index]
            set part $integral
            if {$index + 1 < $count && $edge > $t0} {
                set t1 [lindex $time $index+1]
                set ve [expr {$v0 + ([lindex $values $index+1] - $v0) * ($edge - $t0) / ($t1 - $t0)}]
                set part [expr {$integral + 0.5 * ($v0 + $ve) * ($edge - $t0)}]
            }
            if {$previous ne {}} {
                lassign $previous edge0 part0
                lappend means [expr {($part - $part0) / ($edge - $edge0)}]
            }
            set previous [list $edge $part]
        }
        dict set series $column $means
    }
    set mids {}
    set fo {}
    foreach a [lrange $rises 0 end-1] b [lrange $rises 1 end] {
        lappend mids [expr {0.5 * ($a + $b)}]
        lappend fo [expr {2e-6 / ($b - $a)}]
    }
    dict set series time $mids
    dict set series fo $fo
    return $series
}

# Least-squares fit of y = final + amplitude * exp(-(t - t0) / tau) over the
# points from t0, with tau searched on a logarithmic grid and then refined.
# Returns {tau final amplitude rms}.
proc cost::fit {time values t0} {
    set ts {}
    set ys {}
    foreach t $time y $values {
        if {$t >= $t0} {
            lappend ts [expr {$t - $t0}]
            lappend ys $y
        }
    }
    if {[llength $ts] < 8} {
        error "cost: [llength $ts] points to fit after [expr {$t0 * 1e9}] ns"
    }
    set span [lindex $ts end]
    set best {}
    for {set k 0} {$k <= 80} {incr k} {
        set tau [expr {$span * 1e-3 * pow(1e4, $k / 80.0)}]
        set trial [fit_at $ts $ys $tau]
        if {$best eq {} || [lindex $trial 3] < [lindex $best 3]} {
            set best $trial
        }
    }
    set step 1.122
    for {set round 0} {$round < 40} {incr round} {
        set tau [lindex $best 0]
        foreach candidate [list [expr {$tau * $step}] [expr {$tau / $step}]] {
            set trial [fit_at $ts $ys $candidate]
            if {[lindex $trial 3] < [lindex $best 3]} {
                set best $trial
            }
        }
        set step [expr {sqrt($step)}]
    }
    return $best
}

proc cost::fit_at {ts ys tau} {
    set n 0
    set se 0.0
    set see 0.0
    set sy 0.0
    set sey 0.0
    foreach t $ts y $ys {
        set e [expr {exp(-$t / $tau)}]
        incr n
        set se [expr {$se + $e}]
        set see [expr {$see + $e * $e}]
        set sy [expr {$sy + $y}]
        set sey [expr {$sey + $e * $y}]
    }
    set det [expr {$n * $see - $se * $se}]
    if {$det == 0} {
        return [list $tau 0 0 Inf]
    }
    set amplitude [expr {($n * $sey - $se * $sy) / $det}]
    set final [expr {($sy - $amplitude * $se) / $n}]
    set sum 0.0
    foreach t $ts y $ys {
        set r [expr {$y - $final - $amplitude * exp(-$t / $tau)}]
        set sum [expr {$sum + $r * $r}]
    }
    return [list $tau $final $amplitude [expr {sqrt($sum / $n)}]]
}

# Time from the step after which a running mean of Fo over $average periods
# stays within each band (in %) of the final value. A band that the run never
# holds to its end gives -1.
proc cost::band_times {time fo step final bands average} {
    set count [llength $time]
    if {$count < $average + 1} {
        error "cost: $count periods for a mean over $average"
    }
    set mean_time {}
    set mean_fo {}
    for {set index 0} {$index + $average <= $count} {incr index} {
        set sum 0.0
        foreach value [lrange $fo $index [expr {$index + $average - 1}]] {
            set sum [expr {$sum + $value}]
        }
        lappend mean_time [expr {0.5 * ([lindex $time $index] + [lindex $time [expr {$index + $average - 1}]])}]
        lappend mean_fo [expr {$sum / $average}]
    }
    set result {}
    foreach band $bands {
        set last $step
        foreach t $mean_time value $mean_fo {
            if {$t >= $step && abs($value / $final - 1) * 100 > $band} {
                set last $t
            }
        }
        if {$last >= [lindex $mean_time end-$average]} {
            lappend result -1
        } else {
            lappend result [expr {$last - $step}]
        }
    }
    return $result
}

# Figures of one settling run: Fo before the step, the fit of Fo after it,
# the band times, and the fit of each bias node
proc cost::settle {folder step} {
    variable bands
    variable fit_delay
    set nodes {v(xdut.vbn) v(xdut.xvco.vpg) v(xdut.xvco.rtail) v(xdut.xvco.rtailf)
        v(xdut.xvco.ireff) v(xdut.xvco.reff) v(xdut.xvco.tref) v(xdut.xvco.vg)
        v(xdut.xvco.src)}
    set wave [clock::read_wave [file join $folder step.dat]]
    set series [periods $wave $nodes]
    set time [dict get $series time]
    set fo [dict get $series fo]

    set before {}
    foreach t $time value $fo {
        if {$t > $step - 100e-9 && $t < $step - 5e-9} {
            lappend before $value
        }
    }
    if {[llength $before] < 10} {
        error "cost: [llength $before] periods before the step in [file tail $folder]"
    }
    set f0 [clock::mean $before]

    # The fit starts after the fast loops, so that it follows the slow tail
    # that sets the settle to 0.01%.
    set fit_from [expr {$step + $fit_delay}]
    lassign [fit $time $fo $fit_from] tau final amplitude rms
    set tail {}
    foreach t $time value $fo {
        if {$t > [lindex $time end] - 200e-9} {
            lappend tail $value
        }
    }
    set average [expr {max(1, round(20e-9 * $f0 * 0.5e6))}]
    set held [band_times $time $fo $step $final $bands $average]
    # Phases that stop let CK stop, and the start-up bypass then closes again,
    # so such a run does not show the working block.
    set supply [clock::column $wave v(vdd)]
    set g0 [clock::column $wave v(xdut.g0)]
    set g0_rises [clock::crossings [clock::column $wave time] $g0 [expr {0.5 * [lindex $supply 0]}] \
        rise 0 [lindex $time end]]
    set phases_end [expr {[llength $g0_rises] > 0 ? [lindex $g0_rises end] : 0}]
    set hold_peak [tcl::mathfunc::max {*}[clock::column $wave v(xdut.xvco.hold)]]

    set result [dict create f0 $f0 final $final tau $tau amplitude $amplitude rms $rms \
        phases_end $phases_end hold_peak $hold_peak \
        last_200 [clock::mean $tail] bands $held average $average \
        shift_pct [expr {100 * ($final / $f0 - 1)}]]

    set node_fits {}
    foreach node $nodes {
        set values [dict get $series $node]
        set ahead {}
        foreach t $time value $values {
            if {$t > $step - 100e-9 && $t < $step - 5e-9} {
                lappend ahead $value
            }
        }
        lassign [fit $time $values $fit_from] node_tau node_final node_amplitude
        dict set node_fits $node [list $node_tau [expr {$node_final - [clock::mean $ahead]}] \
            $node_amplitude]
    }
    dict set result nodes $node_fits
    return $result
}

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

proc cost::ns {seconds} {
    format %.0fn [expr {$seconds * 1e9}]
}

proc cost::settle_runs {corner} {
    variable vdd_step
    variable step_start
    variable step_stop
    variable settle_targets
    set runs {}
    foreach target [dict get $settle_targets $corner] {
        set vctrl [format %.5f [vctrl $corner $target]]
        foreach {sense step} [list up $vdd_step down -$vdd_step] {
            lappend runs [list settle_${corner}_${target}_$sense $corner step.sp \
                [dict create vctrl_v $vctrl vdd_step $step start [ns $step_start] \
                    stop [ns $step_stop]]]
        }
    }
    if {$corner eq "ss_hot"} {
        lappend runs [list settle_${corner}_vctrl $corner step.sp \
            [dict create vctrl_v 0.5 vctrl_step 0.1 start [ns $step_start] \
                stop [ns $step_stop]]]
    }
    return $runs
}

# Settings of the whole block at tt, each at two lengths
proc cost::setting_runs {} {
    variable short
    variable long
    set vctrl [format %.5f [vctrl tt 500]]
    set settings {
        base      {}
        repeat    {}
        trtol_15  {options trtol=15}
        step_25   {tstep 25p}
        step_100  {tstep 100p}
        gear      {options method=gear}
    }
    set runs {}
    foreach {name extra} $settings {
        foreach length [list $short $long] {
            lappend runs [list block_${name}_[ns $length] tt block.sp \
                [dict merge [dict create vctrl_v $vctrl stop [ns $length]] $extra]]
        }
    }
    return $runs
}

# Parts apart at tt. The bank takes the ring's levels, VBN and Fo from the
# base run of the block, which must be run first.
proc cost::part_runs {} {
    variable short
    variable long
    variable build
    variable clock_from
    set vctrl [format %.5f [vctrl tt 500]]
    set folder [file join $build block_base_[ns $long]]
    set wave [clock::read_wave [file join $folder wave.dat]]
    set time [clock::column $wave time]
    set from [lsearch -sorted -real -bisect $time $clock_from]
    set r0p [lrange [clock::column $wave v(xdut.r0p)] $from end]
    set vbn [lrange [clock::column $wave v(xdut.vbn)] $from end]
    set high [format %.4f [tcl::mathfunc::max {*}$r0p]]
    set low [format %.4f [tcl::mathfunc::min {*}$r0p]]
    set fo [format %.3f [fo_mhz $folder $clock_from $::cost::long]]
    set ring [dict create vctrl_v $vctrl]
    set bank [dict create fo_mhz $fo high $high low $low vbn_v [format %.4f [clock::mean $vbn]]]
    set core [dict create fo_mhz $fo]

    # Loads and tails of the settled block before its supply step
    set wave [clock::read_wave [file join $build settle_tt_500_up step.dat]]
    set time [clock::column $wave time]
    set from [lsearch -sorted -real -bisect $time 200e-9]
    set to [lsearch -sorted -real -bisect $time 295e-9]
    set fixed {}
    foreach {key column} {vpg_v v(xdut.xvco.vpg) vbn_v v(xdut.vbn)} {
        dict set fixed $key [format %.5f [clock::mean [lrange [clock::column $wave $column] $from $to]]]
    }

    set runs {}
    foreach {part deck settings} [list vco vco.sp $ring xor xor.sp $bank \
            converters converters.sp $bank gates gates.sp $bank core core.sp $core \
            fixed fixed.sp $fixed] {
        foreach length [list $short $long] {
            lappend runs [list part_${part}_[ns $length] tt $deck \
                [dict merge $settings [dict create stop [ns $length]]]]
        }
    }
    return $runs
}

proc cost::launch {runs keep} {
    set folders {}
    set fresh {}
    foreach run $runs {
        lassign $run name corner deck settings
        set folder [file join $cost::build $name]
        if {$keep && [file exists [file join $folder rc]]} {
            lappend folders $folder
            continue
        }
        lappend fresh [prepare $name $corner $deck $settings]
        lappend folders $folder
    }
    if {[llength $fresh] > 0} {
        run $fresh
    }
    return $folders
}

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

proc cost::report_settle {corner keep} {
    variable step_start
    set lines {}
    foreach folder [launch [settle_runs $corner] $keep] {
        set figures [settle $folder $step_start]
        set stop [expr {[dict get $figures phases_end] < $cost::step_stop - 50e-9}]
        if {$stop} {
            lappend lines [format "%-26s phases stopped at %.0f ns, HOLD rose to %.3f V: not the working block" \
                [file tail $folder] [expr {[dict get $figures phases_end] * 1e9}] [dict get $figures hold_peak]]
        }
        set bands {}
        foreach value [dict get $figures bands] {
            lappend bands [expr {$value < 0 ? "not held" : [format %.0f [expr {$value * 1e9}]]}]
        }
        lappend lines [format "%-26s f0 %9.3f MHz  final %9.3f MHz (last 200 ns %9.3f)  shift %+.3f%%  tau %6.1f ns  4 tau %6.0f ns  0.05%% %s ns  0.01%% %s ns  (mean of %d periods, fit rms %.4f MHz)" \
            [file tail $folder] [dict get $figures f0] [dict get $figures final] \
            [dict get $figures last_200] [dict get $figures shift_pct] \
            [expr {[dict get $figures tau] * 1e9}] [expr {4e9 * [dict get $figures tau]}] \
            {*}$bands [dict get $figures average] [dict get $figures rms]]
        dict for {node fit} [dict get $figures nodes] {
            lassign $fit tau change amplitude
            lappend lines [format "    %-22s change %+8.2f mV  tau %7.1f ns  amplitude %+8.3f mV" \
                $node [expr {$change * 1e3}] [expr {$tau * 1e9}] [expr {$amplitude * 1e3}]]
        }
    }
    return $lines
}

proc cost::report_cost {runs span_ns keep} {
    variable clock_from
    variable long
    set lines {}
    set table {}
    foreach folder [launch $runs $keep] {
        dict set table [file tail $folder] [result $folder]
    }
    set names [dict keys $table]
    foreach {short_name long_name} $names {
        set delta [difference [dict get $table $short_name] [dict get $table $long_name] $span_ns]
        set folder [file join $cost::build $long_name]
        set fo [expr {[file exists [file join $folder wave.dat]] && ![string match part_core* $long_name]
            ? [format %.3f [fo_mhz $folder $clock_from $long]] : "-"}]
        lappend lines [format "%-24s %7.1f ms/ns (%7.1f at %.3f ms an iteration)  %6.1f points/ns  rejected %4.1f%%  %5.2f iterations/point  %6.1f iterations/ns  load %4.1f%%  Fo %s MHz  load average %s / %s" \
            [regsub {_[0-9]+n$} $long_name {}] [dict get $delta ms_per_ns] \
            [dict get $delta ms_per_ns_rate] [dict get $delta ms_per_iteration] \
            [dict get $delta points_per_ns] [expr {100 * [dict get $delta rejected_share]}] \
            [dict get $delta iterations_per_pt] [dict get $delta iterations_per_ns] \
            [expr {100 * [dict get $delta load_share]}] $fo {*}[dict get $table $long_name load]]
    }
    return $lines
}

proc cost::main {arguments} {
    variable root
    variable short
    variable long
    variable parallel
    set keep 0
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -keep {
                set keep 1
            }
            -parallel {
                set arguments [lassign $arguments parallel]
                if {![string is integer -strict $parallel] || $parallel < 1} {
                    error "cost: -parallel takes a count, not '$parallel'"
                }
            }
            default {
                error "cost: unknown option $option"
            }
        }
    }
    if {[llength $arguments] == 0} {
        set arguments {count cost parts settle_ss_hot settle_tt settle_ff_cold}
    }
    foreach group $arguments {
        if {$group ni {count cost parts settle_tt settle_ss_hot settle_ff_cold}} {
            error "cost: unknown group $group"
        }
    }
    # With -keep the headers of an earlier call are used, so that no
    # operating points run beside simulations still going.
    set corners {tt ss_hot ff_cold}
    set missing [expr {!$keep}]
    foreach corner $corners {
        if {[catch {header_folder $corner}]} {
            set missing 1
        }
    }
    if {$arguments ne "count" && $missing} {
        headers $corners
    }
    set span [expr {($long - $short) * 1e9}]
    foreach group $arguments {
        puts "== $group"
        switch -glob -- $group {
            count {
                dict for {part count} [parts [file join $root schematic]] {
                    puts [format "%-12s %4d MOSFETs" $part $count]
                }
            }
            cost {
                set lines [report_cost [setting_runs] $span $keep]
            }
            parts {
                set lines [report_cost [part_runs] $span $keep]
            }
            settle_* {
                set lines [report_settle [string range $group 7 end] $keep]
            }
        }
        if {$group ne "count"} {
            puts [join $lines \n]
        }
    }
}

if {[info script] eq $::argv0} {
    cost::main $::argv
}
