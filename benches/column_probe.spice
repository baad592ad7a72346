* hodsar column bench: run, and write the vectors that hodsar.stair reads to column.dat

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 for the whole circuit once it holds an XSPICE device (the
* sequencer and its bridges): the column's time steps were then bounded by a truncation error seven
* times tighter than any transistor-only deck's. The default of 7 is kept: the staircases' codes came
* out the same at every corner, in about half the time (design notes, "CI's time: the offset bench and the staircases")
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(bus) v(start) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcol.phi_r) v(xcol.phi_s) v(xcol.xana.bias_en_k) v(xcol.xana.strobe_k) v(vdd) v(vddh) v(vref) v(ibias)
+ i(vm_vdd) i(vm_vddh) i(vm_vref) i(vm_ibias) v(xcol.xana.inp) v(xcol.xana.top)

* reset level: three stops in the idle lead-in, each moving the pixel gate by a Newton step toward
* the reset level on the bus at this corner (the column draws no dc current from the bus)
set gate = "$&gate_guess"
alter vgreset dc = $gate
set running = 0
foreach stop_at $&gate_stop0 $&gate_stop1 $&gate_stop2
  stop when time > $stop_at
  if $running = 0
    run
    set running = 1
  else
    resume
  end
  delete all
  let last = length(time) - 1
  let gate_next = $gate + (reset_v - v(bus)[last]) / follower_gain
  set gate = "$&gate_next"
  alter vgreset dc = $gate
end
echo "reset_gate_v = $gate"

* fast mode: the MSB transition. Two probe conversions four LSB either side of its first guess;
* inp - top just before the first strobe (the comparator's input, whatever its state) gives the
* secant. The pair that follows each 20 us idle then sits one LSB (b9's step / 128) either side.
if probes > 0
  let level0 = half_guess - 4 * pair_lsb
  let level1 = half_guess + 4 * pair_lsb
  let step_now = 0 - level0 / follower_gain
  alter vpair dc = $&step_now

  stop when time > $&search0_stop
  resume
  delete all
  meas tran look_top find v(xcol.xana.top) at=$&search0_look
  meas tran look_inp find v(xcol.xana.inp) at=$&search0_look
  let diff0 = look_inp - look_top
  set diff0 = "$&diff0"
  let step_now = 0 - level1 / follower_gain
  alter vpair dc = $&step_now

  stop when time > $&search1_stop
  resume
  delete all
  meas tran b9_top find v(xcol.xana.top) at=$&search1_b9
  meas tran look_top find v(xcol.xana.top) at=$&search1_look
  meas tran look_inp find v(xcol.xana.inp) at=$&search1_look
  let diff1 = look_inp - look_top
  let slope = (diff1 - $diff0) / (level1 - level0)
  let transition = level1 - diff1 / slope
  let lsb = (look_top - b9_top) / 128
  let pair_low = transition - lsb / slope
  let pair_high = transition + lsb / slope
  echo "search_diff_v = $diff0 $&diff1" > msb_search.txt
  let slope_now = slope
  let transition_mv = transition * 1000
  echo "search_slope = $&slope_now"
  echo "search_transition_mv = $&transition_mv"
  let step_now = 0 - pair_low / follower_gain
  let step_high = 0 - pair_high / follower_gain
  set step_high = "$&step_high"
  alter vpair dc = $&step_now

  stop when time > $&pair_low_stop
  resume
  delete all
  alter vpair dc = $step_high
end

resume

let phi_r = v(xcol.phi_r)
let phi_s = v(xcol.phi_s)
let bias_en = v(xcol.xana.bias_en_k)
let strobe = v(xcol.xana.strobe_k)
let v_vdd = v(vdd)
let i_vdd = i(vm_vdd)
let v_vddh = v(vddh)
let i_vddh = i(vm_vddh)
let v_vref = v(vref)
let i_vref = i(vm_vref)
let v_ibias = v(ibias)
let i_ibias = i(vm_ibias)
wrdata column.dat bus start done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 phi_r phi_s bias_en strobe v_vdd i_vdd v_vddh i_vddh v_vref i_vref v_ibias i_ibias
* simulation time, which CI prints for the standard staircase
rusage time
.endc
