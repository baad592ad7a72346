* idle stimulus, written by benches/stimulus.py: do not edit
.param half=50n tstop=14.0000u
* clock, rising at every whole period from t = 0
vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {half-0.5n} {2*half})
* clock enable, gating the clock through a kit and2 in the bench: low in long idles
vclkrun clk_run_s 0 {vdd}
* reset released at the first falling edge
vrst rst_s 0 pwl(0 0 50.000n 0 50.500n {vdd})
vmode mode_s 0 {vdd}
* start, one period wide, rising shortly before the sampling edge
vstart start_s 0 pwl(0.000n 0 1480.000n 0 1480.500n {vdd} 1580.000n {vdd} 1580.500n 0)
* pixel follower gate: the reset level (set by the deck), and the signal steps below it after
* phi_r opens
vgreset pix_gr 0 dc 2.316
vgate pix_gs pix_gr pwl(0.000n 0 1660.000n 0 1665.000n -0.17068 1900.000n -0.17068 1905.000n 0)
* for the deck's searches
.csparam reset_v=0.95 gate_guess=2.316 follower_gain=0.837
.csparam gate_stop0=4e-07 gate_stop1=8e-07 gate_stop2=1.2e-06
.csparam probes=0 half_guess=0.267 pair_lsb=0.0022
