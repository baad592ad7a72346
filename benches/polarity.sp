* hodsar polarity: b9 alone raises the top plate by about half the full-scale step, and q follows inp - top
.include benches/bench_supplies.spice
.include benches/phase_sequence.spice

.option method=gear reltol=1e-4
.tran 1n {t_stop}
* time step, which is also the largest: 50 a half-cycle in standard mode
.csparam t_step={fast ? 2n : 10n}

.control
set num_threads=1
save v(cmp) v(xana.top) v(xana.inp)
* each tran makes a new plot, so results are carried in variables

* full-scale step: every bit at once, from a low signal level
alterparam all_bits = 1
alterparam d = 0.5
reset
tran $&t_step $&t_stop
meas tran top_before find v(xana.top) at=$&t_look_before
meas tran top_after find v(xana.top) at=$&t_look_after
let step = top_after - top_before
set step_all = "$&step"

* b9 alone. The top plate's step also drags inp through the preamplifier, so d is found by a
* secant search that puts the input difference at the strobe 5 mV either side of zero.
alterparam all_bits = 0
alterparam d = 0.29
reset
tran $&t_step $&t_stop
meas tran top_before find v(xana.top) at=$&t_look_before
meas tran top_after find v(xana.top) at=$&t_look_after
let step = top_after - top_before
set step9 = "$&step"

foreach target 0.005 -0.005
  set d_now = 0.29
  set first = 1
  repeat 3
    alterparam d = $d_now
    reset
    tran $&t_step $&t_stop
    let input_difference = v(xana.inp) - v(xana.top)
    meas tran difference find input_difference at=$&t_look_after
    meas tran decision find v(cmp) at=$&t_read
    if $first = 1
      let d_next = $d_now - difference + $target
      set first = 0
    else
      let slope = (difference - ($diff_prev)) / ($d_now - ($d_prev))
      let d_next = $d_now + ($target - difference) / slope
    end
    set d_prev = $d_now
    set diff_prev = "$&difference"
    set d_now = "$&d_next"
  end
  if $target > 0
    set above = "$&decision"
    set above_diff = "$&difference"
  else
    set below = "$&decision"
    set below_diff = "$&difference"
  end
end

* a decision counts as right only with its sign and at least 2.5 mV of input
let right_above = (($above) gt half_vdd) & (($above_diff) gt 0.0025)
let right_below = (($below) lt half_vdd) & (($below_diff) lt -0.0025)
let wrong = 2 - right_above - right_below
let b9_ratio = ($step9) / ($step_all)
let step9_mv = ($step9) * 1000
let step_all_mv = ($step_all) * 1000
let above_mv = ($above_diff) * 1000
let below_mv = ($below_diff) * 1000
echo "step9_mv = $&step9_mv"
echo "step_all_mv = $&step_all_mv"
echo "b9_ratio = $&b9_ratio"
echo "above_mv = $&above_mv"
echo "below_mv = $&below_mv"
echo "wrong = $&wrong"
.endc
.end
