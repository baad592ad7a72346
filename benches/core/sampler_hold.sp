* hodsar sampler alone: held error of a fast-mode reset sample on C_R, from a cleared start

.param vr=0.95
.param e=0.5n
.param t0=50n
.param t_on={t0 + 5n}
.param t_off={t0 + 150n}
.param t_look={t_off + 30n}
vdd_s vdd 0 {vdd}
vddh_s vddh 0 {vddh}
vb_vdd bvdd 0 {vdd}

* pixel: the reset level through the bus's 5 kOhm and 1 pF
vpix bus_s 0 {vr}
rbus bus_s bus 5k
cbus bus 0 1p

* controls through kit buffers: the clear off, then the switch on 5 ns later (the column's
* interlock gives 2 to 5.6 ns), off at the end of the fast mode's 150 ns reset window
vclr clr_s 0 pwl(0 {vdd} {t0} {vdd} {t0 + e} 0)
vctl ctl_s 0 pwl(0 0 {t_on} 0 {t_on + e} {vdd} {t_off} {vdd} {t_off + e} 0)
xbclr clr clr_s bvdd 0 sg13g2_buf_1
xbctl ctl ctl_s bvdd 0 sg13g2_buf_1

xs bus held ctl clr vdd vddh 0 sampler
* C_R: 1024 units of 1.14 um, 2.2 pF, as one capacitor
xcr held 0 cap_cmim w=38.24u l=38.24u m=1

.tran 0.1n {t_look + 5n}

.csparam vr={vr}
.csparam t_off={t_off}
.csparam t_look={t_look}
.control
set num_threads=1
save v(held) v(bus)
run
meas tran before find v(held) at=$&t_off
meas tran after find v(held) at=$&t_look
let settle_mv = (vr - before) * 1e3
let step_mv = (before - after) * 1e3
let held_err_mv = abs(vr - after) * 1e3
echo "settle_mv = $&settle_mv"
echo "step_mv = $&step_mv"
echo "held_err_mv = $&held_err_mv"
.endc
.end
