* hodsar break-before-make: the samplers' switch gates and the pedestal's plate at each hand-over
* The column's analog part from its logic pins, fast then standard timing, up to b9. The logic pins
* move together as the sequencer moves them (clr_r with phi_r, phi_r with phi_s), so every gap
* measured here is made inside the column.
.include benches/bench_supplies.spice
.include benches/phase_sequence.spice

.option method=gear reltol=1e-4
.csparam t_end={t_b9 + 0.1*h}
.csparam t_r_end={t_r_end}
.tran 1n {t_b9}
* largest time step: 1 ns in fast mode, 5 ns in standard mode, whose half-cycles are 500 ns; ngspice
* shortens its step at each source edge, where the gaps are measured
.csparam t_max={fast ? 1n : 5n}

.control
set num_threads=1
* the core is simulated from its flat extraction, where sampler R's switch gate is xsr_gate
save v(xana.clr_r_k) v(xana.clr_s_k) v(xana.xcore.xsr_gate) v(xana.xcore.xss_gate) v(xana.xcref.plate)
+ v(xana.bias_en_k)
* thresholds: a clear is off below 0.4 V on its gate; a switch from gnd conducts above 0.65 V on its
* gate; a switch holding the bus level (0.95 V at most) is off below 1.6 V; the pedestal plate has
* moved at 30 mV (5 % of vref), looked for once R's phase has ended at the pins (while C_R charges,
* the plate's driver lets it bump by some 34 mV); the tail cannot start before bias_en reaches half vdd
* at the bias cell
set missing = 0
set order_wrong = 0
foreach mode 1 0
  alterparam fast = $mode
  reset
  tran 1n $&t_end 0 $&t_max
  * a failed measure keeps the value set before it
  let clear_r_off = -1
  let clear_s_off = -1
  let r_on = -1
  let r_off = -1
  let s_on = -1
  let s_off = -1
  let ped_up = -1
  let tail_on = -1
  meas tran clear_r_off when v(xana.clr_r_k)=0.4 fall=1
  meas tran clear_s_off when v(xana.clr_s_k)=0.4 fall=1
  meas tran r_on when v(xana.xcore.xsr_gate)=0.65 rise=1
  meas tran r_off when v(xana.xcore.xsr_gate)=1.6 fall=1
  meas tran s_on when v(xana.xcore.xss_gate)=0.65 rise=1
  meas tran s_off when v(xana.xcore.xss_gate)=1.6 fall=1
  meas tran ped_up when v(xana.xcref.plate)=0.03 rise=1 td=$&t_r_end
  meas tran tail_on when v(xana.bias_en_k)=$&half_vdd rise=1
  let events = vector(8)
  let events[0] = clear_r_off
  let events[1] = clear_s_off
  let events[2] = r_on
  let events[3] = r_off
  let events[4] = s_on
  let events[5] = s_off
  let events[6] = ped_up
  let events[7] = tail_on
  if vecmin(events) le 0
    set missing = 1
  end
  * edge order, each edge at least 1 ns after the one before it: standard
  * clear R, R on, R off, S on, S off, pedestal; fast clear R, R on, R off, S on, pedestal, S off;
  * clear S before S on, and S off before the tail starts, in both
  let late = 0
  let late = late + ((tail_on - s_off) lt 1n)
  let late = late + ((r_on - clear_r_off) lt 1n)
  let late = late + ((r_off - r_on) lt 1n)
  let late = late + ((s_on - r_off) lt 1n)
  let late = late + ((s_on - clear_s_off) lt 1n)
  if $mode = 1
    let late = late + ((ped_up - s_on) lt 1n)
    let late = late + ((s_off - ped_up) lt 1n)
  else
    let late = late + ((s_off - s_on) lt 1n)
    let late = late + ((ped_up - s_off) lt 1n)
  end
  let order_wrong = $order_wrong + late
  set order_wrong = "$&order_wrong"
  let gap_clear = (r_on - clear_r_off) * 1e9
  let gap_phase = (s_on - r_off) * 1e9
  let ped_lead = (ped_up - r_off) * 1e9
  let window_diff = ((s_off - s_on) - (r_off - r_on)) * 1e9
  set gap_clear_$mode = "$&gap_clear"
  set gap_phase_$mode = "$&gap_phase"
  set ped_lead_$mode = "$&ped_lead"
  set window_diff_$mode = "$&window_diff"
  let tail_lead = (tail_on - s_off) * 1e9
  set tail_lead_$mode = "$&tail_lead"
end

let gaps = vector(4)
let gaps[0] = $gap_clear_0
let gaps[1] = $gap_phase_0
let gaps[2] = $gap_clear_1
let gaps[3] = $gap_phase_1
let bbm_ns = vecmin(gaps)
let order_wrong = $order_wrong
* an edge not found fails both rows
if $missing = 1
  let bbm_ns = -1000
  let order_wrong = order_wrong + 100
end
echo "bbm_clear_std_ns = $gap_clear_0"
echo "bbm_phase_std_ns = $gap_phase_0"
echo "bbm_clear_fast_ns = $gap_clear_1"
echo "bbm_phase_fast_ns = $gap_phase_1"
echo "ped_after_r_std_ns = $ped_lead_0"
echo "ped_after_r_fast_ns = $ped_lead_1"
echo "fast_window_s_minus_r_ns = $window_diff_1"
echo "tail_after_s_std_ns = $tail_lead_0"
echo "tail_after_s_fast_ns = $tail_lead_1"
echo "bbm_ns = $&bbm_ns"
echo "edge_order_wrong = $&order_wrong"
.endc
.end
