* hodsar offset: comparator plus sampling offset at both bias settings, by the column's own successive
* approximation over a window of the sampled input, then one fine step
* The column's analog part (samplers, C_R, bank, preamplifier, latch, bias, kit cells) runs the real
* phase sequence: phi_r, phi_s, pedestal, bias, b9, strobe. The input Vr - Vs = d is sampled once, and
* the comparator then decides trials as a conversion does: b9 alone at the first strobe, then b5 to b0
* one a clock period, each kept when q is 1 and cleared with the next trial's edge when q is 0. A trial
* that adds the bank's step s to the top plate tries the input d - s, so the trials bisect a window of
* 63 LSB (about 34 mV) below d in one transient, to one LSB. A second transient is the fine step: it
* samples d moved by half that last interval toward its other end, decides b9 alone at the first
* strobe and the last trial's bits at the second, so the last step is half an LSB, about 0.27 mV.
* Every decision that sets the interval is so taken at the second strobe or later, as are all of a
* conversion's but b9's. The first strobe's threshold lies lower: the bisection of d that this bench
* ran before, every decision at the first strobe, read offsets 0.13 mV (standard) and 0.21 mV (fast)
* lower in the mean over the same 30 samples at tt, and a fine step decided there fell below the
* interval's middle in 13 of 18 samples (at the second strobe, 31 of 60).
* Each trial's input is d less the differential step that the bits and the pedestal put on the
* comparator's inputs, read from the run itself: top's step from just before b9 to just before the
* trial's strobe, and inp's step from just before b9 in a run at the same d whose pedestal is still
* low there, to just before the strobe. The pedestal's own step is so removed whether it rises with
* b9 (standard) or with the bias before b9 (fast), and the kick, which also lands before b9 in fast
* mode, stays in. Where the pedestal rises before b9, a third, short run with ped held low gives inp
* there. The offset is the middle of the last interval: it holds the two samples' errors, the bias
* turn-on kick and the comparator's own offset.
.include benches/bench_supplies.spice

.include benches/phase_sequence.spice

.option method=gear reltol=1e-4
.tran 1n {t_stop}
* time step, which is also the largest: 25 a half-cycle in fast mode, 50 in standard (5 and 25 ns moved
* the offsets by 0.02 mV or less and saved a tenth of the iterations, at tt without mismatch)
.csparam t_step={fast ? 2n : 10n}
.csparam t_ped_now={t_ped}
.csparam half_now={h} strobe_now={t_strobe} edge_now={e} vdd_now={vdd}

.control
set num_threads=1
save v(cmp) v(xana.top) v(xana.inp)
* The window's top: b9 alone tries d = 261 mV. The flip points of 30 samples at tt lay between 240.8
* and 250.6 mV at both settings (the bisection of d that this bench ran before), so the window's
* 34 mV reach 10 mV or more past them on either side; the row offset_found holds every sample 1 mV
* or more inside.
set d_top = 0.261
* each tran makes a new plot, so results are carried in vectors of the constant plot, made before the
* first run (vector(n) counts 0 to n - 1, hence the * 0). Per trial (0 is b9 alone, j >= 1 tries bit
* 6 - j): its decision, the input it tried less inp before b9, and top before its strobe.
let decided = vector(7) * 0
let tried = vector(7) * 0
let tops = vector(7) * 0
* per setting: the window's edges, the last interval's ends, the fine step, inp before b9
let window_high = vector(2) * 0
let window_low = vector(2) * 0
let upper_ends = vector(2) * 0
let lower_ends = vector(2) * 0
let found = vector(2) * 0
let fine_x = vector(2) * 0
let fine_q = vector(2) * 0
let inp_sar = vector(2) * 0
let inp_fine = vector(2) * 0
let inp_quiet = vector(2) * 0
let ped_early = vector(2) * 0
let offsets = vector(2) * 0
let edges = vector(2) * 0
let widths = vector(2) * 0

foreach mode 0 1
  alterparam fast = $mode
  alterparam d = $d_top
  reset
  * the strobe, high in the second half of each trial's clock period, as the sequencer gives it
  set train = "0 0"
  let j = 0
  while j le 6
    let rise = strobe_now + 2 * j * half_now
    let rise_end = rise + edge_now
    let fall = rise + half_now
    let fall_end = fall + edge_now
    set train = "$train $&rise 0 $&rise_end $&vdd_now $&fall $&vdd_now $&fall_end 0"
    let j = j + 1
  end
  alter vstrobe pwl = [ $train ]
  * each trial's bit rises with the strobe's fall before it, and falls with the strobe's fall after it
  * when its decision was 0: the source is given that edge's times from the start, so the simulator
  * steps onto them, and the level after it is set once the decision is read
  let j = 1
  while j le 6
    let bit = 6 - j
    let rise = strobe_now + (2 * j - 1) * half_now
    let rise_end = rise + edge_now
    let fall = rise + 2 * half_now
    let fall_end = fall + edge_now
    alter vb$&bit pwl = [ 0 0 $&rise 0 $&rise_end $&vdd_now $&fall $&vdd_now $&fall_end $&vdd_now ]
    let j = j + 1
  end
  * run to each trial's decision, read 0.8 h into its strobe's half-cycle as before
  let run_end = strobe_now + 12.9 * half_now
  let j = 0
  while j le 6
    let read = strobe_now + (2 * j + 0.8) * half_now
    stop when time > $&read
    if j = 0
      tran $&t_step $&run_end
    else
      resume
    end
    delete all
    let look = read - 0.8 * half_now - 1n
    meas tran q_now find v(cmp) at=$&read
    meas tran top_now find v(xana.top) at=$&look
    meas tran inp_now find v(xana.inp) at=$&look
    meas tran top_b9 find v(xana.top) at=$&t_look_before
    set jj = "$&j"
    let decided[$jj] = q_now gt half_vdd
    let tried[$jj] = $d_top - (top_now - top_b9) + inp_now
    let tops[$jj] = top_now
    if j gt 0
      if decided[j] = 0
        * clear this trial's bit with the next trial's edge
        let bit = 6 - j
        let rise = strobe_now + (2 * j - 1) * half_now
        let rise_end = rise + edge_now
        let fall = rise + 2 * half_now
        let fall_end = fall + edge_now
        alter vb$&bit pwl = [ 0 0 $&rise 0 $&rise_end $&vdd_now $&fall $&vdd_now $&fall_end 0 ]
      end
    end
    let j = j + 1
  end
  resume
  meas tran inp_b9 find v(xana.inp) at=$&t_look_before
  let inp_sar[$mode] = inp_b9
  let ped_early[$mode] = t_ped_now lt t_look_before

  * The window: trial 0 at its top, and all six bits on at its bottom, the sum of their steps below.
  * Each bit's step is read from top between the trials: trial j's rise, plus the step of trial j - 1's
  * bit where that was cleared on the same edge.
  let step_sum = 0
  let step_last = 0
  let j = 1
  while j le 6
    let step_now = tops[j] - tops[j - 1]
    if j gt 1
      if decided[j - 1] = 0
        let step_now = step_now + step_last
      end
    end
    let step_sum = step_sum + step_now
    let step_last = step_now
    let j = j + 1
  end
  let window_high[$mode] = tried[0]
  let window_low[$mode] = tried[0] - step_sum
  * the last interval: the lowest input decided 1 and the highest decided 0. Found when trial 0
  * decided 1, some trial decided 0, and the two ends are in order.
  let upper = tried[0]
  let lower = window_low[$mode]
  let any_low = 0
  let j = 0
  while j le 6
    if decided[j] gt 0
      if tried[j] lt upper
        let upper = tried[j]
      end
    else
      let any_low = 1
      if tried[j] gt lower
        let lower = tried[j]
      end
    end
    let j = j + 1
  end
  let upper_ends[$mode] = upper
  let lower_ends[$mode] = lower
  let found[$mode] = decided[0] * any_low * (upper gt lower)

  * The fine step: the last trial (b0) is always one end of the interval. d moves by half the
  * interval toward the other end; trial 0 (b9 alone) is decided at the first strobe, and that
  * trial's bits, raised together where trial 1 rose, at the second.
  if found[$mode] gt 0
    if decided[6] gt 0
      let fine_d = $d_top - (upper - lower) / 2
    else
      let fine_d = $d_top + (upper - lower) / 2
    end
    set d_fine = "$&fine_d"
    let levels = vector(7) * 0
    let j = 1
    while j le 6
      set jj = "$&j"
      let levels[$jj] = decided[j]
      let j = j + 1
    end
    let levels[6] = 1
    alterparam d = $d_fine
    reset
    alter vstrobe pwl = [ $train ]
    let rise = strobe_now + half_now
    let rise_end = rise + edge_now
    let j = 1
    while j le 6
      let bit = 6 - j
      let level = vdd_now * levels[j]
      alter vb$&bit pwl = [ 0 0 $&rise 0 $&rise_end $&level ]
      let j = j + 1
    end
    let fine_end = strobe_now + 2.9 * half_now
    tran $&t_step $&fine_end
    * the run's own plot: its reads are made here
    let read = strobe_now + 2.8 * half_now
    let look = strobe_now + 2 * half_now - 1n
    meas tran q_now find v(cmp) at=$&read
    meas tran top_now find v(xana.top) at=$&look
    meas tran inp_now find v(xana.inp) at=$&look
    meas tran top_b9 find v(xana.top) at=$&t_look_before
    meas tran inp_b9 find v(xana.inp) at=$&t_look_before
    let fine_x[$mode] = $d_fine - (top_now - top_b9) + inp_now
    let fine_q[$mode] = q_now gt half_vdd
    let inp_fine[$mode] = inp_b9
  end
end

* inp before b9 without the pedestal, where it rose earlier: a run at the first transient's d with
* ped held low, to just past that time
alterparam t_ped = 1
alterparam d = $d_top
foreach mode 0 1
  let early = ped_early[$mode]
  if early gt 0
    alterparam fast = $mode
    reset
    let t_end = t_look_before + 2n
    tran $&t_step $&t_end
    meas tran inp_b9 find v(xana.inp) at=$&t_look_before
    let inp_quiet[$mode] = inp_b9
  end
end

* Each input tried, less inp before b9 in a run whose pedestal was still low there: the first
* transient's own where the pedestal rises with b9, else the run with ped held low. The offset is
* the middle of the last interval after the fine step.
foreach mode 0 1
  let quiet_sar = inp_sar[$mode]
  let quiet_fine = inp_fine[$mode]
  if ped_early[$mode] gt 0
    let quiet_sar = inp_quiet[$mode]
    let quiet_fine = inp_quiet[$mode]
  end
  let upper = upper_ends[$mode] - quiet_sar
  let lower = lower_ends[$mode] - quiet_sar
  let fine = fine_x[$mode] - quiet_fine
  if found[$mode] gt 0
    if fine_q[$mode] gt 0
      let upper = fine
    else
      let lower = fine
    end
  end
  let flip = (upper + lower) / 2
  let offsets[$mode] = flip
  let widths[$mode] = upper - lower
  let edge_high = window_high[$mode] - quiet_sar - flip
  let edge_low = flip - (window_low[$mode] - quiet_sar)
  let edge = (edge_high + edge_low - abs(edge_high - edge_low)) / 2
  * not found (the flip above trial 0 or below the window, or decisions out of order), or the fine
  * step out of the interval: -1 mV
  if found[$mode] = 0
    let edge = -0.001
  end
  if upper le lower
    let edge = -0.001
  end
  let edges[$mode] = edge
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
* distance of the flip point from the edges of the window: a sample pinned at an edge reads a
* fraction of an LSB, one not found -1 mV
let bracket_mv = vecmin(edges) * 1000
echo "bracket_mv = $&bracket_mv"
* the last interval, of which the offset is the middle: the worse of the two settings
let last_step_mv = vecmax(widths) * 1000
echo "last_step_mv = $&last_step_mv"
.endc
.end
