* ==============================================================================
* tune.ctl   tunes npath_bpf to fo_mhz from a state or the VCTRL table
* ==============================================================================

* Included by the clocked benches after vco_table.inc. The deck sets Vctrl,
* Btemp and the .csparam values vdd_cs, fo_target, tune_from and tune_to
* (the timing window), tune_search (the end of each tuning run), tune_stop
* (the end of the whole run), tune_periods (the least whole periods in the
* window), tune_runs_most and tune_start_v (the first control, or 0 to take
* it from the table). The run left in the current plot is the one nearest
* the target, run on to tune_stop where the tuning runs end earlier, and the
* vectors vctrl_used, fo_tuned and tune_error_pct describe it.
.control

* ------------------------------------------------------------------------------
* Start from the state or the table of the corner
* ------------------------------------------------------------------------------

* The corner's temperature comes from tune_temp_c where the deck gives it,
* and otherwise from the operating point, which need not converge at a
* supply level away from the state's. Every vector of the search is kept
* in the const plot, because those made in one run's plot are lost to the
* next.
let corner_temp = tune_temp_c
if corner_temp lt -273
  op
  let corner_temp = v(tsense)
  set tune_temp = $&corner_temp
  setplot const
  let corner_temp = $tune_temp
end
setplot const
let vhalf = vdd_cs / 2
let tab_v = tab_v_tt
let tab_f = tab_f_tt
if corner_temp gt 76
  let tab_v = tab_v_ss_hot
  let tab_f = tab_f_ss_hot
end
if corner_temp lt -6
  let tab_v = tab_v_ff_cold
  let tab_f = tab_f_ff_cold
end

* Linear between the two table points around the target, clamped at both
* ends. The slope of that segment makes the first correction.
let last = length(tab_v) - 1
let vctrl_used = tab_v[0]
let slope = (tab_f[1] - tab_f[0]) / (tab_v[1] - tab_v[0])
if fo_target ge tab_f[last]
  let vctrl_used = tab_v[last]
  let slope = (tab_f[last] - tab_f[last - 1]) / (tab_v[last] - tab_v[last - 1])
end
let k = 0
while k lt last
  if fo_target ge tab_f[k] and fo_target lt tab_f[k + 1]
    let slope = (tab_f[k + 1] - tab_f[k]) / (tab_v[k + 1] - tab_v[k])
    let vctrl_used = tab_v[k] + (fo_target - tab_f[k]) / slope
  end
  let k = k + 1
end
if tune_start_v gt 0
  let vctrl_used = tune_start_v
end

* ------------------------------------------------------------------------------
* Run, time the clock, correct
* ------------------------------------------------------------------------------

let tune_tolerance = 0.5
let tune_runs = 0
let tune_done = 0
let v_last = 0
let f_last = 0
let v_next = 0
let fo_tuned = 0
let tune_error_pct = 0
let best_error = 1e9
let best_v = 0
let best_f = 0
set best_plot = none
while tune_done eq 0
  alter Vctrl dc = $&vctrl_used
  tran 50p $&tune_search 0 50p
  let tune_runs = tune_runs + 1

  * Rising crossings of phase 0 inside the timing window, counted on the
  * samples, so that the measures below only run where they cannot fail
  let up = v(xdut.g0) gt vhalf
  let n = length(up) - 1
  let rises = up[1,n] * (1 - up[0,n - 1]) * (time[1,n] gt tune_from) * (time[1,n] lt tune_to)
  let count = mean(rises) * n
  let fo_tuned = 0
  if count gt 2.5
    let last_rise = floor(count - 0.5)
    meas tran tune_t0 when v(xdut.g0)=$&vhalf rise=1 td=$&tune_from > /dev/null
    meas tran tune_t1 when v(xdut.g0)=$&vhalf rise=$&last_rise td=$&tune_from > /dev/null
    let fo_tuned = (last_rise - 1) / (tune_t1 - tune_t0) / 1e6
  end
  let tune_error_pct = 100 * (fo_tuned / fo_target - 1)
  echo "tune run $&tune_runs at $&vctrl_used V: $&fo_tuned MHz"

  * Nearest run so far. A clock timed over fewer periods than the window
  * asks only guides the next run.
  let timed = count gt tune_periods + 0.5
  if timed and abs(tune_error_pct) lt best_error
    let best_error = abs(tune_error_pct)
    let best_v = vctrl_used
    let best_f = fo_tuned
    set best_plot = $curplot
  end
  if (abs(tune_error_pct) le tune_tolerance and timed) or tune_runs ge tune_runs_most
    let tune_done = 1
  else
    * Secant through the last two runs, or along the table slope after the
    * first. A flat or falling slope, a stopped ring or a step out of range
    * bisects towards the target instead.
    if tune_runs gt 1 and vctrl_used ne v_last
      let slope = (fo_tuned - f_last) / (vctrl_used - v_last)
    end
    let v_next = -1
    if slope gt 0 and fo_tuned gt 0
      let v_next = vctrl_used + (fo_target - fo_tuned) / slope
    end
    if v_next lt 0.1 or v_next gt 1.0
      if fo_tuned lt fo_target
        let v_next = (vctrl_used + 1.0) / 2
      else
        let v_next = (vctrl_used + 0.1) / 2
      end
    end
    let v_last = vctrl_used
    let f_last = fo_tuned
    let vctrl_used = v_next
  end
end

* The nearest timed run stays in the current plot. Where no run was timed,
* the last one stays.
if best_error lt 1e8
  setplot $best_plot
  let vctrl_used = best_v
  let fo_tuned = best_f
  let tune_error_pct = 100 * (fo_tuned / fo_target - 1)
end
if tune_search lt tune_stop
  alter Vctrl dc = $&vctrl_used
  tran 50p $&tune_stop 0 50p
end

echo "vctrl_v = $&vctrl_used"
echo "tune_error_pct = $&tune_error_pct"
echo "tune_runs = $&tune_runs"
.endc
