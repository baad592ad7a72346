* fast_stair stimulus, written by benches/stimulus.py: do not edit
.param half=50n tstop=57.1000u
* clock, rising at every whole period from t = 0
vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {half-0.5n} {2*half})
* clock enable, gating the clock through a kit and2 in the bench: low in long idles
vclkrun clk_run_s 0 pwl(0.000n {vdd} 15475.000n {vdd} 15475.500n 0 32575.000n 0 32575.500n {vdd} 36775.000n {vdd} 36775.500n 0 53875.000n 0 53875.500n {vdd})
* reset released at the first falling edge
vrst rst_s 0 pwl(0 0 50.000n 0 50.500n {vdd})
vmode mode_s 0 {vdd}
* start, one period wide, rising shortly before the sampling edge
vstart start_s 0 pwl(0.000n 0 1480.000n 0 1480.500n {vdd} 1580.000n {vdd} 1580.500n 0 2780.000n 0 2780.500n {vdd} 2880.000n {vdd} 2880.500n 0 4080.000n 0 4080.500n {vdd} 4180.000n {vdd} 4180.500n 0 5380.000n 0 5380.500n {vdd} 5480.000n {vdd} 5480.500n 0 6680.000n 0 6680.500n {vdd} 6780.000n {vdd} 6780.500n 0 7980.000n 0 7980.500n {vdd} 8080.000n {vdd} 8080.500n 0 9280.000n 0 9280.500n {vdd} 9380.000n {vdd} 9380.500n 0 10580.000n 0 10580.500n {vdd} 10680.000n {vdd} 10680.500n 0 11880.000n 0 11880.500n {vdd} 11980.000n {vdd} 11980.500n 0 13180.000n 0 13180.500n {vdd} 13280.000n {vdd} 13280.500n 0 34480.000n 0 34480.500n {vdd} 34580.000n {vdd} 34580.500n 0 55780.000n 0 55780.500n {vdd} 55880.000n {vdd} 55880.500n 0)
* pixel follower gate: the reset level (set by the deck), and the signal steps below it after
* phi_r opens
vgreset pix_gr 0 dc 2.316
vgate pix_gw pix_gr pwl(0.000n 0 4260.000n 0 4265.000n 0 4500.000n 0 4505.000n 0 5560.000n 0 5565.000n -0.59737 5800.000n -0.59737 5805.000n 0 6860.000n 0 6865.000n -0.085339 7100.000n -0.085339 7105.000n 0 8160.000n 0 8165.000n -0.51203 8400.000n -0.51203 8405.000n 0 9460.000n 0 9465.000n -0.17068 9700.000n -0.17068 9705.000n 0 10760.000n 0 10765.000n -0.42669 11000.000n -0.42669 11005.000n 0 12060.000n 0 12065.000n -0.25602 12300.000n -0.25602 12305.000n 0 13360.000n 0 13365.000n -0.34136 13600.000n -0.34136 13605.000n 0)
* conversions about the MSB transition: a window times the step that the deck sets
vwindow window 0 pwl(0.000n 0 1660.000n 0 1665.000n 1 1900.000n 1 1905.000n 0 2960.000n 0 2965.000n 1 3200.000n 1 3205.000n 0 34660.000n 0 34665.000n 1 34900.000n 1 34905.000n 0 55960.000n 0 55965.000n 1 56200.000n 1 56205.000n 0)
vpair pair_step 0 dc 0
bpair pix_gs pix_gw v = v(window) * v(pair_step)
* for the deck's searches
.csparam reset_v=0.95 gate_guess=2.316 follower_gain=0.837
.csparam gate_stop0=4e-07 gate_stop1=8e-07 gate_stop2=1.2e-06
.csparam probes=2 half_guess=0.267 pair_lsb=0.0022
.csparam search0_b9=1.948e-06 search0_look=1.998e-06 search0_stop=2.02e-06
.csparam search1_b9=3.248e-06 search1_look=3.298e-06 search1_stop=3.32e-06
.csparam pair_low_stop=3.492e-05
