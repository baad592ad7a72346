* hodsar preamp: differential gain at both tail settings, biased by the bias cell, loaded by the latch,
* at the column's common mode (0.95 V reset level plus the 28 mV pedestal) and at 1.0 V; each
* setting's figure is the worse of the two. The tail current at balance, column common mode, is
* printed for each setting: the bias cell sets it, and the preamplifier must not starve it.
.include benches/bench_supplies.spice

.param hi_level=0 cm=0.978
ven bias_en 0 {vdd}
vhi bias_hi 0 {vdd * hi_level}
vcm cm 0 {cm}
* inp swept about the common mode, inn held at it
vdiff dp cm 0
vinn dn cm 0
xbias ibias bias_en bias_hi tail_b vdd 0 bias
* tail meter
vm_tail tail tail_b 0
xpre dp dn outp outn tail bias_hi vdd 0 preamp
* latch inputs as the load, held in reset
xlat outp outn 0 q qb vdd 0 latch

.dc vdiff -2m 2m 0.5m

.control
set num_threads=1
* column common mode, then 1.0 V
let cms = vector(2)
let cms[0] = 0.978
let cms[1] = 1.0
let gains = vector(4)
let currents = vector(4)
foreach k 0 1
  let cmk = cms[$k]
  alterparam cm = $&cmk
  foreach setting 0 1
    alterparam hi_level = $setting
    reset
    dc vdiff -2m 2m 0.5m
    let vout = v(outp) - v(outn)
    meas dc out_low find vout at=-0.5m
    meas dc out_high find vout at=0.5m
    let gains[2*$k + $setting] = (out_high - out_low) / 1e-3
    let itail = i(vm_tail)
    let currents[2*$k + $setting] = itail[4] * 1e6
  end
end
let gain_std_col = gains[0]
let gain_fast_col = gains[1]
let gain_std_1v0 = gains[2]
let gain_fast_1v0 = gains[3]
let gain_std = min(gain_std_col, gain_std_1v0)
let gain_fast = min(gain_fast_col, gain_fast_1v0)
echo "gain_std_col = $&gain_std_col"
echo "gain_std_1v0 = $&gain_std_1v0"
echo "gain_fast_col = $&gain_fast_col"
echo "gain_fast_1v0 = $&gain_fast_1v0"
echo "gain_std = $&gain_std"
let tail_std_ua = currents[0]
let tail_fast_ua = currents[1]
echo "tail_std_ua = $&tail_std_ua"
echo "tail_fast_ua = $&tail_fast_ua"
echo "gain_fast = $&gain_fast"
.endc
.end
