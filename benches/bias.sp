* hodsar bias: the bias cell alone, loaded by the preamplifier and the latch, enabled at both settings
* bias_en and bias_hi come through the kit buffers that drive them in the column. The cell is enabled
* at the standard setting (hi = 0), disabled for 300 ns (the shortest gap between fast conversions),
* then enabled at the fast setting (hi rising with en, as the sequencer does). Per setting it prints the
* tail current at the end of the enable, and the time from bias_en to the last moment the tail is
* outside 5 % of that current.
.include benches/bench_supplies.spice

.param t_std=100n t_fast=1.3u t_on=900n e=0.5n
.param cm=0.978

* logic levels with 0.5 ns edges, through the kit buffers
vbias_en bias_en 0 pwl(0 0 {t_std} 0 {t_std + e} {vdd} {t_std + t_on} {vdd} {t_std + t_on + e} 0
+ {t_fast} 0 {t_fast + e} {vdd})
vbias_hi bias_hi 0 pwl(0 0 {t_fast} 0 {t_fast + e} {vdd})
xk_ben bias_en_k bias_en vdd 0 sg13g2_buf_1
xk_bhi bias_hi_k bias_hi vdd 0 sg13g2_buf_1

xbias ibias bias_en_k bias_hi_k tail vdd 0 bias

* 0 V meter on the tail, current into the bias cell
vm_tail tail_p tail 0

* preamplifier inputs at the column's common mode through 5 kOhm and 1 pF, as the bus
vcm cm 0 {cm}
rin_p cm inp 5k
cin_p inp 0 1p
rin_n cm inn 5k
cin_n inn 0 1p
xpre inp inn outp outn tail_p bias_hi_k vdd 0 preamp
* latch inputs as the preamplifier's load, held in reset
xlat outp outn 0 q qb vdd 0 latch

.option method=gear
* largest time step 2 ns, against wake-up times of 24 to 31 ns
.tran 0.5n {t_fast + t_on + 10n} 0 2n

.csparam t_off={t_std - 10n}
.csparam t_std={t_std + e / 2}
.csparam t_std_end={t_std + t_on}
.csparam t_fast={t_fast + e / 2}
.csparam t_fast_end={t_fast + t_on}

.control
set num_threads=1
save i(vm_tail) i(vm_ibias)
run
let itail = i(vm_tail)
meas tran tail_std find itail at=$&t_std_end
meas tran tail_fast find itail at=$&t_fast_end
meas tran tail_off find itail at=$&t_off
meas tran ibias_off find i(vm_ibias) at=$&t_off
* distance from 5 % of the final current: positive outside the band
let out_std = abs(itail / tail_std - 1) - 0.05
let out_fast = abs(itail / tail_fast - 1) - 0.05
meas tran last_std when out_std=0 cross=LAST from=$&t_std to=$&t_std_end
meas tran last_fast when out_fast=0 cross=LAST from=$&t_fast to=$&t_fast_end
let tail_std_ua = tail_std * 1e6
let tail_fast_ua = tail_fast * 1e6
let tail_off_na = tail_off * 1e9
let ibias_off_na = ibias_off * 1e9
let wake_std_ns = (last_std - $&t_std) * 1e9
let wake_fast_ns = (last_fast - $&t_fast) * 1e9
echo "tail_std_ua = $&tail_std_ua"
echo "tail_fast_ua = $&tail_fast_ua"
echo "tail_off_na = $&tail_off_na"
echo "ibias_off_na = $&ibias_off_na"
echo "wake_std_ns = $&wake_std_ns"
echo "wake_fast_ns = $&wake_fast_ns"
* the tail current for the datasheet's wake-up plot (hodsar.plots reads it)
set wr_singlescale
set wr_vecnames
wrdata bias_wake.dat itail
.endc
.end
