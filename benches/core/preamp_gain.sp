* hodsar preamplifier alone: standard differential gain at the column's common mode, tail from a bench mirror, latch load

.param cm=0.987
vdd_s vdd 0 {vdd}
vhi hi 0 0

* tail: 8 uA from a bench NMOS mirror of the bias cell's 0.2u/1u units, 4 at 4 uA to 8
ib_ref vdd tail_g 4u
xm_ref tail_g tail_g 0 0 sg13_lv_nmos w=0.8u l=1u ng=4 m=1
xm_tail tail_d tail_g 0 0 sg13_lv_nmos w=1.6u l=1u ng=8 m=1
vm_tail tail tail_d 0

* inputs about the common mode through 1 kOhm each: inp swept, inn held
vcm cm_s 0 {cm}
vdiff dp_s cm_s 0
rinp dp_s dp 1k
rinn cm_s dn 1k

xpre dp dn outp outn tail hi vdd 0 preamp
* latch as the load, held in reset
xlat outp outn 0 q qb vdd 0 latch

.dc vdiff -1m 1m 0.5m

.control
set num_threads=1
run
let vout = v(outp) - v(outn)
meas dc out_low find vout at=-0.5m
meas dc out_high find vout at=0.5m
meas dc tail_a find i(vm_tail) at=0
meas dc cm_out find v(outp) at=0
let gain_std = (out_high - out_low) / 1e-3
let tail_std_ua = tail_a * 1e6
echo "gain_std = $&gain_std"
echo "tail_std_ua = $&tail_std_ua"
echo "out_cm_v = $&cm_out"
.endc
.end
