* hodsar polarity: b9 alone raises the top plate by about half the full-scale step, and q follows inp - top
.include benches/bench_supplies.spice
.include benches/phase_sequence.spice

.option method=gear reltol=1e-4
.tran 1n {t_stop}

.control
set num_threads=1
save v(cmp) v(xana.top) v(xana.inp) v(xana.clr_r_k) v(xana.xcore.xsr.gate) v(xana.xcore.xss.gate)
* each tran makes a new plot, so results are carried in variables

* full-scale step: every bit at once, from a low signal level
alterparam all_bits = 1
alterparam d = 0.5
reset
tran 1n $&t_stop
meas tran top_before find v(xana.top) at=$&t_look_before
meas tran top_after find v(xana.top) at=$&t_look_after
let step = top_after - top_before
set step_all = "$&step"

* b9 alone. The top plate's step also drags inp through the preamplifier, so d is found by a
* secant search that puts the input difference at the strobe 5 mV either side of zero.
alterparam all_bits = 0
alterparam d = 0.29
reset
tran 1n $&t_stop
meas tran top_before find v(xana.top) at=$&t_look_before
meas tran top_after find v(xana.top) at=$&t_look_after
let step = top_after - top_before
set step9 = "$&step"

* break-before-make of the samplers, standard then fast timing, made by the column's interlock
* (the row asks 1 ns): the clear of C_R is off (gate below 0.4 V) before switch R conducts (gate
* above 0.65 V, its output at gnd), and switch R is off (gate below 1.6 V, 0.65 V above the reset
* level) before switch S conducts
foreach mode 1 0
  alterparam fast = $mode
  reset
  tran 1n $&t_stop
  meas tran clear_off when v(xana.clr_r_k)=0.4 fall=1
  meas tran reset_on when v(xana.xcore.xsr.gate)=0.65 rise=1
  meas tran reset_off when v(xana.xcore.xsr.gate)=1.6 fall=1
  meas tran signal_on when v(xana.xcore.xss.gate)=0.65 rise=1
  let gap_clear = (reset_on - clear_off) * 1e9
  let gap_phase = (signal_on - reset_off) * 1e9
  set gap_clear_$mode = "$&gap_clear"
  set gap_phase_$mode = "$&gap_phase"
end

foreach target 0.005 -0.005
  set d_now = 0.29
  set first = 1
  repeat 4
    alterparam d = $d_now
    reset
    tran 1n $&t_stop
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
let gaps = vector(4)
let gaps[0] = $gap_clear_0
let gaps[1] = $gap_phase_0
let gaps[2] = $gap_clear_1
let gaps[3] = $gap_phase_1
let bbm_ns = vecmin(gaps)
echo "bbm_clear_std_ns = $gap_clear_0"
echo "bbm_phase_std_ns = $gap_phase_0"
echo "bbm_clear_fast_ns = $gap_clear_1"
echo "bbm_phase_fast_ns = $gap_phase_1"
echo "bbm_ns = $&bbm_ns"
.endc
.end
