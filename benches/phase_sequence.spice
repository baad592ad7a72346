* hodsar phase sequence: the column's analog part from its logic pins, up to the first strobe
* Standard (fast = 0) or fast (fast = 1) timing and tail; Vr - Vs = d at the bus.
.include spice/column.spice

.param fast=0 d=0.29 vr=0.95 all_bits=0
.param h={fast ? 50n : 500n}
.param t0=100n
.param t_r_end={t0 + (fast ? 3 : 1)*h}
.param t_s_end={t0 + (fast ? 6 : 2)*h}
.param t_clr_s={t0 + (fast ? 2 : 0)*h}
.param t_bias={t0 + (fast ? 7 : 3)*h}
.param t_b9={t0 + (fast ? 9 : 3)*h}
* pedestal: fast at 4h, while S samples, standard with b9 at 3h, after both switches have opened
.param t_ped={t0 + (fast ? 4 : 3)*h}
.param t_strobe={t0 + (fast ? 10 : 4)*h}
.param t_read={t_strobe + 0.8*h}
.param t_stop={t_strobe + 0.9*h}
.param e=0.5n

* bus: the reset level, then the signal once phi_r has opened, through 5 kOhm and 1 pF
vbus bus_s 0 pwl(0 {vr} {t_r_end + 0.2*h} {vr} {t_r_end + 0.2*h + 5n} {vr - d})
rbus bus_s bus 5k
cbus bus 0 1p

* phase sequence as the sequencer gives it, logic levels with 0.5 ns edges
vclr_r clr_r 0 pwl(0 {vdd} {t0} {vdd} {t0 + e} 0)
vphi_r phi_r 0 pwl(0 0 {t0} 0 {t0 + e} {vdd} {t_r_end} {vdd} {t_r_end + e} 0)
vclr_s clr_s 0 pwl(0 {vdd} {t_clr_s} {vdd} {t_clr_s + e} 0)
vphi_s phi_s 0 pwl(0 0 {t_r_end} 0 {t_r_end + e} {vdd} {t_s_end} {vdd} {t_s_end + e} 0)
vbias_en bias_en 0 pwl(0 0 {t_bias} 0 {t_bias + e} {vdd})
vbias_hi bias_hi 0 pwl(0 0 {t_bias} 0 {t_bias + e} {vdd * fast})
vb9 b9 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd})
vstrobe strobe 0 pwl(0 0 {t_strobe} 0 {t_strobe + e} {vdd})
vped ped 0 pwl(0 0 {t_ped} 0 {t_ped + e} {vdd})
* the lower bits rise with b9 only when all_bits = 1 (full-scale step)
vb8 b8 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})
vb7 b7 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})
vb6 b6 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})
vb5 b5 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})
vb4 b4 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})
vb3 b3 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})
vb2 b2 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})
vb1 b1 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})
vb0 b0 0 pwl(0 0 {t_b9} 0 {t_b9 + e} {vdd * all_bits})

xana bus vref ibias phi_r clr_r phi_s clr_s ped strobe b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bias_en bias_hi cmp vdd vddh 0 column_analog
xlcmp cmp_l cmp bvdd 0 sg13g2_buf_1

.csparam t_look_before={t_b9 - 1n}
.csparam t_look_after={t_strobe - 1n}
.csparam t_read={t_read}
.csparam t_stop={t_stop}
.csparam half_vdd={vdd/2}

