* hodsar core alone: decisions half an LSB either side of its own trip point, through both samplers

* The pixel bench puts the reset level vr on the bus while R samples and vr - d while S samples,
* through the bus's 5 kOhm and 1 pF. C_R and the bank are one 2.2 pF cap_cmim each; the tail is
* 8 uA (standard) from a bench mirror, on only once S has opened, as the column's bias.
* Conversion k starts at t0 + k tp: both clears off, R on, R off, S on, S off, tail on, one strobe,
* then tail off and both clears on until the next. Conversion 0 converts d0 and is not judged: the
* preamplifier's floating inner nodes start the first conversion from the operating point and every
* later one from the last, which moves the held difference by about 0.35 mV.
* The trip point, the d at which q flips, is found by bisection over runs of conversions 0 and 1;
* then one run converts d_trip + 0.27 mV, d_trip - 0.27 mV and d_trip + 0.27 mV in turn (half an
* LSB of 0.55 mV), so q must rise or stay, fall and rise again, each from the state the last left.
.param vr=0.95
.param d0=0 d1=0 d2=0 d3=0
.param e=0.5n
.param t0=20n
.param tp=600n
.param t_ron=5n t_roff=155n t_bus=165n t_son=160n t_soff=310n t_tail=315n
.param t_stb=400n t_stbw=50n t_read=445n t_clr=460n t_back=550n
vdd_s vdd 0 {vdd}
vddh_s vddh 0 {vddh}
vb_vdd bvdd 0 {vdd}

* pixel: vr while R samples, vr - d_k once R has opened, back to vr before the next conversion,
* with 5 ns edges
vpix bus_s 0 pwl(0 {vr}
+ {t0 + t_bus} {vr} {t0 + t_bus + 5n} {vr - d0} {t0 + t_back} {vr - d0} {t0 + t_back + 5n} {vr}
+ {t0 + tp + t_bus} {vr} {t0 + tp + t_bus + 5n} {vr - d1} {t0 + tp + t_back} {vr - d1} {t0 + tp + t_back + 5n} {vr}
+ {t0 + 2*tp + t_bus} {vr} {t0 + 2*tp + t_bus + 5n} {vr - d2} {t0 + 2*tp + t_back} {vr - d2} {t0 + 2*tp + t_back + 5n} {vr}
+ {t0 + 3*tp + t_bus} {vr} {t0 + 3*tp + t_bus + 5n} {vr - d3})
rbus bus_s bus 5k
cbus bus 0 1p

* controls as logic levels with 0.5 ns edges, once a conversion, each through a kit buffer
vclr clr_l 0 pulse({vdd} 0 {t0} {e} {e} {t_clr - e} {tp})
vphr phr_l 0 pulse(0 {vdd} {t0 + t_ron} {e} {e} {t_roff - t_ron - e} {tp})
vphs phs_l 0 pulse(0 {vdd} {t0 + t_son} {e} {e} {t_soff - t_son - e} {tp})
vstb stb_l 0 pulse(0 {vdd} {t0 + t_stb} {e} {e} {t_stbw - e} {tp})
xbclr_r clr_r clr_l bvdd 0 sg13g2_buf_1
xbclr_s clr_s clr_l bvdd 0 sg13g2_buf_1
xbphr phi_r phr_l bvdd 0 sg13g2_buf_1
xbphs phi_s phs_l bvdd 0 sg13g2_buf_1
xbstb strobe stb_l bvdd 0 sg13g2_buf_1

* tail: 8 uA from a bench NMOS mirror of the bias cell's 0.2u/1u units, 4 at 4 uA to 8; a bench
* NMOS holds the mirror's gate low from the clears on to 5 ns after S opens
ib_ref vdd tail_g 4u
xm_ref tail_g tail_g 0 0 sg13_lv_nmos w=0.8u l=1u ng=4 m=1
xm_tail tail tail_g 0 0 sg13_lv_nmos w=1.6u l=1u ng=8 m=1
vtoff toff 0 pulse({vdd} 0 {t0 + t_tail} {e} {e} {t_clr - t_tail - e} {tp})
xm_off tail_g toff 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vhi hi 0 0

xcore bus inp top phi_r clr_r phi_s clr_s tail hi strobe q qb vdd vddh 0 core
* C_R and the bank: 1024 units of 1.14 um, 2.2 pF, each as one capacitor
xcr inp 0 cap_cmim w=38.24u l=38.24u m=1
xcb top 0 cap_cmim w=38.24u l=38.24u m=1
* q drives the kit buffer back to logic
xlq q_l q bvdd 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.tran 1n {t0 + tp + t_read + 5n}

.csparam t_end1={t0 + tp + t_read + 5n}
.csparam t_end3={t0 + 3*tp + t_read + 5n}
.csparam t_look1={t0 + tp + t_stb - 5n}
.csparam t_look2={t0 + 2*tp + t_stb - 5n}
.csparam t_q1={t0 + tp + t_read}
.csparam t_q2={t0 + 2*tp + t_read}
.csparam t_q3={t0 + 3*tp + t_read}
.csparam half={vdd/2}
.control
set num_threads=1
save v(q) v(inp) v(top)
* bisection: 11 steps in a 50 mV window about 0, 24 uV at the end; the trip is taken at the last
* interval's middle
set lower = -0.025
set upper = 0.025
repeat 11
  let middle = ($lower + $upper) / 2
  set middle = "$&middle"
  alterparam d1 = $middle
  reset
  tran 1n $&t_end1
  meas tran decision find v(q) at=$&t_q1
  if decision > half
    set upper = $middle
  else
    set lower = $middle
  end
end
let trip = ($lower + $upper) / 2
let edge_high = 0.025 - $lower
let edge_low = $upper + 0.025
let bracket = (edge_high + edge_low - abs(edge_high - edge_low)) / 2
* inp - top before the strobe, at the last step's d
meas tran inp_held find v(inp) at=$&t_look1
meas tran top_held find v(top) at=$&t_look1
let trip_in = inp_held - top_held
* each tran makes a new plot: carry the results as strings
set trip = "$&trip"
set trip_in = "$&trip_in"
set bracket = "$&bracket"
* half an LSB above, below, above the trip point, in one run
let above = $trip + 0.27e-3
let below = $trip - 0.27e-3
alterparam d1 = $&above
alterparam d2 = $&below
alterparam d3 = $&above
reset
tran 1n $&t_end3
meas tran q_1 find v(q) at=$&t_q1
meas tran q_2 find v(q) at=$&t_q2
meas tran q_3 find v(q) at=$&t_q3
meas tran inp_1 find v(inp) at=$&t_look1
meas tran top_1 find v(top) at=$&t_look1
meas tran inp_2 find v(inp) at=$&t_look2
meas tran top_2 find v(top) at=$&t_look2
let wrong = (q_1 lt half) + (q_2 gt half) + (q_3 lt half)
let trip_mv = $trip * 1e3
let trip_in_mv = $trip_in * 1e3
let bracket_mv = $bracket * 1e3
* what of the 0.27 mV steps reaches the comparator's inputs
let above_in_uv = (inp_1 - top_1 - $trip_in) * 1e6
let below_in_uv = (inp_2 - top_2 - $trip_in) * 1e6
echo "trip_mv = $&trip_mv"
echo "trip_in_mv = $&trip_in_mv"
echo "bracket_mv = $&bracket_mv"
echo "above_in_uv = $&above_in_uv"
echo "below_in_uv = $&below_in_uv"
echo "wrong = $&wrong"
.endc
.end
