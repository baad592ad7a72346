* hodsar preamp: differential gain at both tail settings, biased by the bias cell, loaded by the latch
.include benches/bench_supplies.spice

.param hi_level=0 cm=0.95
ven bias_en 0 {vdd}
vhi bias_hi 0 {vdd * hi_level}
vcm cm 0 {cm}
* inp swept about the common mode, inn held at it
vdiff dp cm 0
vinn dn cm 0
xbias ibias bias_en bias_hi tail vdd 0 bias
xpre dp dn outp outn tail bias_hi vdd 0 preamp
* latch inputs as the load, held in reset
xlat outp outn 0 q qb vdd 0 latch

.dc vdiff -2m 2m 0.5m

.control
set num_threads=1
let gains = vector(2)
foreach setting 0 1
  alterparam hi_level = $setting
  reset
  dc vdiff -2m 2m 0.5m
  let vout = v(outp) - v(outn)
  meas dc out_low find vout at=-0.5m
  meas dc out_high find vout at=0.5m
  let gains[$setting] = (out_high - out_low) / 1e-3
end
let gain_std = gains[0]
let gain_fast = gains[1]
echo "gain_std = $&gain_std"
echo "gain_fast = $&gain_fast"
.endc
.end
