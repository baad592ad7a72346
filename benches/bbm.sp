* hodsar break-before-make: the samplers' switch gates and the pedestal's plate at each hand-over
* The whole column, its sequencer (the RTL in d_cosim) driven by a bench clock, reset and start, fast
* then standard mode, from the start up to b9. Every edge measured here is made by the sequencer and
* the column's own kit cells.
.include benches/bench_supplies.spice
.include benches/column_bench.spice
.include spice/column.spice

.option method=gear reltol=1e-4
* as in the staircase decks, whose comment says what it costs; over these 2 us it moves no edge
.option rshunt=1e12

.param fast=1 vr=0.95 d=0.29
.param h={fast ? 50n : 500n}
* Lead-in: the reset is released before the clock's first rising edge (t1), the sequencer's
* synchroniser lets its registers go at the second and the start is taken at the third (t_go). The
* lead-in's two cycles are fast-mode cycles in both modes, since nothing moves in the column then;
* from t_go the clock runs at the mode's own rate.
.param t1=20n
.param h_lead=25n
.param t_go={t1 + 4*h_lead}
.param t_r_end={t_go + (fast ? 3 : 1)*h}
.param t_b9={t_go + (fast ? 9 : 3)*h}
.param t_end={t_b9 + 0.1*h}

* clock and control, logic levels with 0.5 ns edges, through the bench's kit buffers
vclk_lead clk_s clk_main pwl(0 0 {t1} 0 {t1 + 0.5n} {vdd} {t1 + h_lead} {vdd} {t1 + h_lead + 0.5n} 0
+ {t1 + 2*h_lead} 0 {t1 + 2*h_lead + 0.5n} {vdd} {t1 + 3*h_lead} {vdd} {t1 + 3*h_lead + 0.5n} 0)
vclk clk_main 0 pulse(0 {vdd} {t_go} 0.5n 0.5n {h - 0.5n} {2*h})
vclkrun clk_run_s 0 {vdd}
vrst rst_s 0 pwl(0 0 {t1/2} 0 {t1/2 + 0.5n} {vdd})
vmode mode_s 0 {fast * vdd}
vstart start_s 0 pwl(0 0 {t_go - 10n} 0 {t_go - 9.5n} {vdd} {t_go + 1.6*h} {vdd} {t_go + 1.6*h + 0.5n} 0)

* pixel gate: about 0.95 V on the bus at tt, then d lower (a follower gain of 0.837) once R has opened
vpix pix_gs 0 pwl(0 2.316 {t_r_end + 0.2*h} 2.316 {t_r_end + 0.2*h + 5n} {2.316 - d/0.837})

* Threshold of the samplers' switch (hv NMOS 4u/0.45u, body at gnd) where it holds a level, and from
* a cleared plate: three copies, each 50 mV across, their gates ramped down over the run. The
* threshold is the gate voltage where a copy carries 100 nA W/L (0.89 uA).
vgt gate_t 0 pwl(0 {vddh} {t_end} 0)
vsrc_r src_r 0 {vr}
vds_r drn_r src_r 50m
xvt_r drn_r gate_t src_r 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
vsrc_s src_s 0 {vr - d}
vds_s drn_s src_s 50m
xvt_s drn_s gate_t src_s 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
vds_0 drn_0 0 50m
xvt_0 drn_0 gate_t 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1

.csparam t_end={t_end}
.csparam t_r_end={t_r_end}
* largest time step: 2 ns in fast mode (1 ns gave the same gaps within 0.001 ns at tt), 5 ns in
* standard mode; ngspice shortens its step at every edge of the bench's and the sequencer's sources
.csparam t_max={fast ? 2n : 5n}
.csparam vr={vr}
.csparam vs={vr - d}
.csparam half_vdd={vdd/2}
.tran 1n {t_end}

.control
set num_threads=1
* ngspice lowers trtol from 7 to 1 once the circuit holds an XSPICE device (the sequencer and its
* bridges); the transistor decks' 7 is kept
set xtrtol=7
* the core is simulated from its flat extraction, where sampler R's switch gate is xsr_gate
save v(xcol.xana.clr_r_k) v(xcol.xana.clr_s_k) v(xcol.xana.xcore.xsr_gate) v(xcol.xana.xcore.xss_gate)
+ v(xcol.xana.inp) v(xcol.xana.top) v(xcol.xana.xcref.plate) v(xcol.xana.bias_en_k) v(gate_t)
+ i(vds_r) i(vds_s) i(vds_0)
* thresholds: a clear is off below 0.4 V on its gate; a switch conducts once its gate is a threshold
* above its lower terminal: the cleared plate (0 V) when it turns on, the level it holds when it
* turns off (R the reset level on inp, S the signal level on top); the pedestal plate has moved at
* 30 mV (5 % of vref), looked for once R's phase has ended at the pins (while C_R charges, the
* plate's driver lets it bump by some 34 mV); the tail cannot start before bias_en reaches half vdd at
* the bias cell
set missing = 0
set order_wrong = 0
foreach mode 1 0
  alterparam fast = $mode
  reset
  tran 1n $&t_end 0 $&t_max
  * a failed measure keeps the value set before it
  let t_vt_r = -1
  let t_vt_s = -1
  let t_vt_0 = -1
  let clear_r_off = -1
  let clear_s_off = -1
  let r_on = -1
  let r_off = -1
  let s_on = -1
  let s_off = -1
  let ped_up = -1
  let tail_on = -1
  let copy_r = abs(i(vds_r))
  let copy_s = abs(i(vds_s))
  let copy_0 = abs(i(vds_0))
  meas tran t_vt_r when copy_r=0.89u fall=1
  meas tran t_vt_s when copy_s=0.89u fall=1
  meas tran t_vt_0 when copy_0=0.89u fall=1
  if t_vt_r le 0 or t_vt_s le 0 or t_vt_0 le 0
    set missing = 1
    let vt_r = 0
    let vt_s = 0
    let vt_0 = 0
  else
    meas tran gate_vt_r find v(gate_t) at=t_vt_r
    meas tran gate_vt_s find v(gate_t) at=t_vt_s
    meas tran gate_vt_0 find v(gate_t) at=t_vt_0
    let vt_r = gate_vt_r - vr
    let vt_s = gate_vt_s - vs
    let vt_0 = gate_vt_0
  end
  let drive_r = v(xcol.xana.xcore.xsr_gate) - v(xcol.xana.inp)
  let drive_s = v(xcol.xana.xcore.xss_gate) - v(xcol.xana.top)
  meas tran clear_r_off when v(xcol.xana.clr_r_k)=0.4 fall=1
  meas tran clear_s_off when v(xcol.xana.clr_s_k)=0.4 fall=1
  meas tran r_on when v(xcol.xana.xcore.xsr_gate)=$&vt_0 rise=1
  meas tran r_off when drive_r=$&vt_r fall=1
  meas tran s_on when v(xcol.xana.xcore.xss_gate)=$&vt_0 rise=1
  meas tran s_off when drive_s=$&vt_s fall=1
  meas tran ped_up when v(xcol.xana.xcref.plate)=0.03 rise=1 td=$&t_r_end
  meas tran tail_on when v(xcol.xana.bias_en_k)=$&half_vdd rise=1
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
  set vt_r_$mode = "$&vt_r"
  set vt_s_$mode = "$&vt_s"
  set vt_0_$mode = "$&vt_0"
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
* an edge or a threshold not found fails both rows
if $missing = 1
  let bbm_ns = -1000
  let order_wrong = order_wrong + 100
end
echo "switch_vt_held_r_v = $vt_r_1"
echo "switch_vt_held_s_v = $vt_s_1"
echo "switch_vt_cleared_v = $vt_0_1"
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
