* Ideal stand-in of the column's analog part, for the offset deck's known-answer tests: each sampler
* an ideal switch onto 1 pF, the bank's bits and the pedestal exact steps on the held levels, and a
* comparator that decides q = 1 while strobed when inp - top exceeds its offset (off_std or off_fast,
* which the test sets). The input tried is then d less the bits' step plus the pedestal's, exactly.
.param pedestal=5m off_now={fast ? off_fast : off_std}
.model ideal_switch sw(vt=0.6 vh=0.01 ron=10 roff=1e12)

.subckt column_analog bus vref ibias phi_r clr_r phi_s clr_s ped strobe b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bias_en bias_hi cmp vdd vddh gnd
sr bus held_r phi_r gnd ideal_switch
cr held_r gnd 1p
ss bus held_s phi_s gnd ideal_switch
cs held_s gnd 1p
* b9 250 mV, b5 to b0 16 mV to 0.5 mV
binp inp gnd v = v(held_r) + {pedestal} * v(ped) / 1.2
btop top gnd v = v(held_s) + (0.25 * v(b9) + 0.016 * v(b5) + 0.008 * v(b4) + 0.004 * v(b3)
+ + 0.002 * v(b2) + 0.001 * v(b1) + 0.0005 * v(b0)) / 1.2
bq cmp gnd v = v(strobe) * u(v(inp) - v(top) - {off_now})
.ends column_analog

* the bench's kit cells and devices, as loads
.subckt sg13g2_buf_1 x a vdd gnd
rload a gnd 1e9
.ends sg13g2_buf_1
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1 m=1
rds d s 100k
.ends sg13_lv_pmos
