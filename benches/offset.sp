* hodsar offset: comparator plus sampling offset, by bisection over the sampled input, at both bias settings
* The column's analog part (samplers, C_R, bank, preamplifier, latch, bias, kit cells) runs the real
* phase sequence up to the first strobe: phi_r, phi_s, gap, b9, strobe. The input Vr - Vs = d is
* bisected until q flips. The offset is that d less the differential step that b9 put on the
* comparator's inputs (top's step less the part of it that the preamplifier couples into inp), so it
* holds the two samples' errors and the comparator's own offset.
.include benches/bench_supplies.spice

.include benches/phase_sequence.spice

.option method=gear reltol=1e-4
.tran 1n {t_stop}

.control
set num_threads=1
save v(cmp) v(xana.top) v(xana.inp)
* each tran makes a new plot, so results are carried in variables
foreach mode 0 1
  alterparam fast = $mode
  alterparam d = 0.29
  reset
  tran 1n $&t_stop
  let input_difference = v(xana.inp) - v(xana.top)
  meas tran difference find input_difference at=$&t_look_after
  let lower = 0.29 - difference - 0.025
  let upper = 0.29 - difference + 0.025
  set lower = "$&lower"
  set upper = "$&upper"
  set window_low = "$&lower"
  set window_high = "$&upper"
  repeat 10
    let middle = ($lower + $upper) / 2
    set middle = "$&middle"
    alterparam d = $middle
    reset
    tran 1n $&t_stop
    meas tran decision find v(cmp) at=$&t_read
    if decision > half_vdd
      set upper = $middle
    else
      set lower = $middle
    end
  end
  meas tran top_before find v(xana.top) at=$&t_look_before
  meas tran top_after find v(xana.top) at=$&t_look_after
  meas tran inp_before find v(xana.inp) at=$&t_look_before
  meas tran inp_after find v(xana.inp) at=$&t_look_after
  let offset = ($lower + $upper) / 2 - (top_after - top_before) + (inp_after - inp_before)
  set offset_$mode = "$&offset"
  let edge_high = $window_high - $lower
  let edge_low = $upper - ($window_low)
  let edge = (edge_high + edge_low - abs(edge_high - edge_low)) / 2
  set edge_$mode = "$&edge"
end
let offset_std_mv = $offset_0 * 1000
let offset_fast_mv = $offset_1 * 1000
if abs(offset_std_mv) > abs(offset_fast_mv)
  let offset_mv = offset_std_mv
else
  let offset_mv = offset_fast_mv
end
echo "offset_std_mv = $&offset_std_mv"
echo "offset_fast_mv = $&offset_fast_mv"
echo "offset_mv = $&offset_mv"
* distance of the flip point from the edges of the search window: a sample pinned at an edge was
* not found
let bracket_mv = ($edge_0 + $edge_1 - abs($edge_0 - ($edge_1))) / 2 * 1000
echo "bracket_mv = $&bracket_mv"
.endc
.end
