* idle stimulus, written by benches/stimulus.py: do not edit
.param half=50n tstop=13.0000u
* clock, rising at every whole period from t = 0
vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {half-0.5n} {2*half})
* reset released at the first falling edge
vrst rst_s 0 pwl(0 0 50.000n 0 50.500n {vdd})
vmode mode_s 0 {vdd}
* start, one period wide, rising shortly before the sampling edge
vstart start_s 0 pwl(0.000n 0 480.000n 0 480.500n {vdd} 580.000n {vdd} 580.500n 0)
* pixel follower gate: reset level, signal after phi_r opens, reset again after phi_s
vgate pix_gs 0 pwl(0.000n 2.316 660.000n 2.316 665.000n 2.1453 900.000n 2.1453 905.000n 2.316)
