* ==============================================================================
* startup.ctl   three starts of npath_bpf, each stopped once it is over
* ==============================================================================

* Included by benches/startup.sp. The deck sets the parameters control and
* seeded and the .csparam values vdd_cs, ramp_cs (end of the ramp), run_cs
* (end of the whole run), check_from_cs and check_every_cs.
.control
set wr_vecnames
set wr_singlescale
option numdgt=12

* ------------------------------------------------------------------------------
* Three starts
* ------------------------------------------------------------------------------

* Loop vectors are kept in the const plot, because a vector made in one run's
* plot is lost to the next.
setplot const
let case = 1
while case le 3
  set name = ramp_low
  if case eq 2
    set name = ramp_high
    alterparam control = 1.0
    reset
  end
  if case eq 3
    set name = seeded
    alterparam control = 0.1
    alterparam seeded = 1
    reset
  end
  let ramp_end = ramp_cs
  let run_end = run_cs
  let check = ramp_end + check_from_cs
  set done = 0

* ------------------------------------------------------------------------------
* Run with a check every check_every_cs
* ------------------------------------------------------------------------------

* At each check the waves so far and a plan that stops there are written as
* the finished run would write them, and measure/startup_stop.tcl answers
* with the post script's own rule whether the start is over. A start that is
* over keeps those files. The stop condition and the plan both take the check
* as printed (six digits), so the waves always reach the plan's stop. A
* check costs about a second of tclsh and a restart of the time step.
  delete all
  if check lt run_end
    stop when time > $&check
  end
  tran 50p $&run_end 0 50p
  set run_plot = $curplot
  let ran = time[length(time) - 1]
  while ran lt run_end
    echo "vdd $&vdd_cs" > startup_{$name}.plan
    echo "ramp_end $&ramp_end" >> startup_{$name}.plan
    echo "stop $&check" >> startup_{$name}.plan
    echo "run_end $&run_end" >> startup_{$name}.plan
    wrdata startup_{$name}.dat v(xdut.r0p) v(xdut.r0n) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
    shell tclsh $ROOT/measure/startup_stop.tcl $name
    load startup_{$name}.raw
    set answer_plot = $curplot
    let answer = over
    set done = "$&answer"
    setplot $run_plot
    destroy $answer_plot
    if $done eq 1
      break
    end
    let check = check + check_every_cs
    delete all
    if check lt run_end
      stop when time > $&check
    end
    resume
    let ran = time[length(time) - 1]
  end

* ------------------------------------------------------------------------------
* Whole run
* ------------------------------------------------------------------------------

  if $done eq 0
    echo "vdd $&vdd_cs" > startup_{$name}.plan
    echo "ramp_end $&ramp_end" >> startup_{$name}.plan
    echo "stop $&run_end" >> startup_{$name}.plan
    echo "run_end $&run_end" >> startup_{$name}.plan
    wrdata startup_{$name}.dat v(xdut.r0p) v(xdut.r0n) v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5) v(xdut.g6) v(xdut.g7)
  end
  setplot const
  let case = case + 1
end
.endc
