* std_stair stimulus, written by benches/stimulus.py: do not edit
.param half=500n tstop=100.0000u
* clock, rising at every whole period from t = 0
vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {half-0.5n} {2*half})
* reset released at the first falling edge
vrst rst_s 0 pwl(0 0 500.000n 0 500.500n {vdd})
vmode mode_s 0 0
* start, one period wide, rising shortly before the sampling edge
vstart start_s 0 pwl(0.000n 0 3960.000n 0 3960.500n {vdd} 4960.000n {vdd} 4960.500n 0 15960.000n 0 15960.500n {vdd} 16960.000n {vdd} 16960.500n 0 27960.000n 0 27960.500n {vdd} 28960.000n {vdd} 28960.500n 0 39960.000n 0 39960.500n {vdd} 40960.000n {vdd} 40960.500n 0 51960.000n 0 51960.500n {vdd} 52960.000n {vdd} 52960.500n 0 63960.000n 0 63960.500n {vdd} 64960.000n {vdd} 64960.500n 0 75960.000n 0 75960.500n {vdd} 76960.000n {vdd} 76960.500n 0 87960.000n 0 87960.500n {vdd} 88960.000n {vdd} 88960.500n 0)
* pixel follower gate: reset level, signal after phi_r opens, reset again after phi_s
vgate pix_gs 0 pwl(0.000n 2.316 4600.000n 2.316 4605.000n 2.316 5500.000n 2.316 5505.000n 2.316 16600.000n 2.316 16605.000n 1.7186 17500.000n 1.7186 17505.000n 2.316 28600.000n 2.316 28605.000n 2.2307 29500.000n 2.2307 29505.000n 2.316 40600.000n 2.316 40605.000n 1.804 41500.000n 1.804 41505.000n 2.316 52600.000n 2.316 52605.000n 2.1453 53500.000n 2.1453 53505.000n 2.316 64600.000n 2.316 64605.000n 1.8893 65500.000n 1.8893 65505.000n 2.316 76600.000n 2.316 76605.000n 2.06 77500.000n 2.06 77505.000n 2.316 88600.000n 2.316 88605.000n 1.9746 89500.000n 1.9746 89505.000n 2.316)
