* hodsar bias cell alone: fast tail current and its wake-up, as the fast conversion turns it on
* bias_en and bias_hi rise together (as the sequencer's fast mode does); the tail feeds a bench copy
* of the preamplifier's input pair with both gates at the column's common mode, so the tail node sits
* where it does in the column. Prints the tail current at the end of the enable and the time from
* bias_en to the last moment the tail is outside 5 % of that current.
.include benches/bench_supplies.spice

.param t_on=100n t_run=900n e=0.5n
.param cm=0.978

ven en 0 pwl(0 0 {t_on} 0 {t_on + e} {vdd})
vhi hi 0 pwl(0 0 {t_on} 0 {t_on + e} {vdd})

xbias ibias en hi tail vdd 0 bias

* input pair as the tail's load: 2 x 40u/0.18u, gates at the common mode, drains on the bench supply
vm_tail tail_p tail 0
vcm cm 0 {cm}
xpair bvdd cm tail_p 0 sg13_lv_nmos w=80u l=0.18u ng=32 m=1

.option method=gear
* largest time step 2 ns, against wake-up times of 20 to 40 ns
.tran 0.5n {t_on + t_run + 10n} 0 2n

.csparam t_on={t_on + e / 2}
.csparam t_end={t_on + t_run}

.control
set num_threads=1
save i(vm_tail)
run
let itail = i(vm_tail)
meas tran tail_end find itail at=$&t_end
let out_band = abs(itail / tail_end - 1) - 0.05
meas tran last_out when out_band=0 cross=LAST from=$&t_on to=$&t_end
let tail_fast_ua = tail_end * 1e6
let wake_fast_ns = (last_out - $&t_on) * 1e9
echo "tail_fast_ua = $&tail_fast_ua"
echo "wake_fast_ns = $&wake_fast_ns"
.endc
.end
