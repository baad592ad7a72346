* hodsar offset: comparator plus sampling offset, by bisection over the sampled input, at both bias settings
* The column's analog part (samplers, C_R, bank, preamplifier, latch, bias, kit cells) runs the real
* phase sequence up to the first strobe: phi_r, phi_s, pedestal, b9, strobe. The input Vr - Vs = d is
* bisected until q flips. The offset is that d less the differential step that b9 and the pedestal
* put on the comparator's inputs, so it holds the two samples' errors, the bias turn-on kick and the
* comparator's own offset.
* Both settings are treated alike: top's step is read over b9 (just before b9 to just before the
* strobe), inp's step from just before b9 in a run at the same d whose pedestal is still low there, to
* just before the strobe. The pedestal's own step is so removed whether it rises with b9 (standard) or
* with the bias before b9 (fast), and the kick, which also lands before b9 in fast mode, stays in.
* Where the pedestal rises before b9, a second run with ped held low gives that value.
.include benches/bench_supplies.spice

.include benches/phase_sequence.spice

.option method=gear reltol=1e-4
.tran 1n {t_stop}
* time step, which is also the largest: 25 a half-cycle in fast mode, 50 in standard
.csparam t_step={fast ? 2n : 10n}
.csparam t_ped_now={t_ped}

.control
set num_threads=1
save v(cmp) v(xana.top) v(xana.inp)
* bisection: 6 steps in a 25 mV window about 246 mV, 0.39 mV at the end (the flip is taken at the last
* interval's middle, so the figure carries up to 0.2 mV of rounding, about 0.11 mV rms, which only
* widens the sigma).
* The flip points of 30 samples at tt lay between 240.8 and 250.6 mV at both settings (this bench on
* the extracted core, when each search began with a run at d = 0.29 V and 5 steps in a 50 mV window
* about the estimate that run gave); the row offset_found holds every sample 1 mV or more inside.
* each tran makes a new plot, so results are carried in vectors of the constant plot
let flips = vector(2)
let middles = vector(2)
let top_steps = vector(2)
let inp_afters = vector(2)
let edges = vector(2)
let inp_befores = vector(2)
let ped_early = vector(2)
let offsets = vector(2)
foreach mode 0 1
  alterparam fast = $mode
  set lower = 0.2335
  set upper = 0.2585
  set window_low = $lower
  set window_high = $upper
  repeat 6
    let middle = ($lower + $upper) / 2
    set middle = "$&middle"
    alterparam d = $middle
    reset
    tran $&t_step $&t_stop
    meas tran decision find v(cmp) at=$&t_read
    if decision > half_vdd
      set upper = $middle
    else
      set lower = $middle
    end
  end
  * steps of the last run, at d = middle
  meas tran top_before find v(xana.top) at=$&t_look_before
  meas tran top_after find v(xana.top) at=$&t_look_after
  meas tran inp_after find v(xana.inp) at=$&t_look_after
  meas tran inp_before find v(xana.inp) at=$&t_look_before
  let inp_befores[$mode] = inp_before
  let ped_early[$mode] = t_ped_now < t_look_before
  let top_steps[$mode] = top_after - top_before
  let inp_afters[$mode] = inp_after
  let middles[$mode] = $middle
  let flips[$mode] = ($lower + $upper) / 2
  let edge_high = $window_high - $lower
  let edge_low = $upper - ($window_low)
  let edge = (edge_high + edge_low - abs(edge_high - edge_low)) / 2
  let edges[$mode] = edge
end

* inp before b9 without the pedestal, where it rose earlier: the same run with ped held low
alterparam t_ped = 1
foreach mode 0 1
  let early = ped_early[$mode]
  if early > 0
    alterparam fast = $mode
    let middle = middles[$mode]
    alterparam d = $&middle
    reset
    let t_end = $&t_look_before + 2n
    tran $&t_step $&t_end
    meas tran inp_before find v(xana.inp) at=$&t_look_before
    let inp_befores[$mode] = inp_before
  end
  let offsets[$mode] = flips[$mode] - top_steps[$mode] + (inp_afters[$mode] - inp_befores[$mode])
end

let offset_std_mv = offsets[0] * 1000
let offset_fast_mv = offsets[1] * 1000
* the specification's figure is the fast setting's offset, the setting with the bias turn-on kick in
* it; the standard setting's sigma is a row of its own under the same limit. (Taking, sample by
* sample, whichever setting's offset is larger mixes two populations whose means differ by about
* 16 mV, and its sigma then measures that difference, not a spread.)
let offset_mv = offset_fast_mv
echo "offset_std_mv = $&offset_std_mv"
echo "offset_fast_mv = $&offset_fast_mv"
echo "offset_mv = $&offset_mv"
* distance of the flip point from the edges of the search window: a sample pinned at an edge was
* not found
let bracket_mv = vecmin(edges) * 1000
echo "bracket_mv = $&bracket_mv"
.endc
.end
