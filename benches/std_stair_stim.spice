* std_stair stimulus, written by benches/stimulus.py: do not edit
.param half=500n tstop=100.0000u
* clock, rising at every whole period from t = 0
vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {half-0.5n} {2*half})
* clock enable, gating the clock through a kit and2 in the bench: low in long idles
vclkrun clk_run_s 0 {vdd}
* reset released at the first falling edge
vrst rst_s 0 pwl(0 0 500.000n 0 500.500n {vdd})
vmode mode_s 0 0
* start, one period wide, rising shortly before the sampling edge
vstart start_s 0 pwl(0.000n 0 3960.000n 0 3960.500n {vdd} 4960.000n {vdd} 4960.500n 0 15960.000n 0 15960.500n {vdd} 16960.000n {vdd} 16960.500n 0 27960.000n 0 27960.500n {vdd} 28960.000n {vdd} 28960.500n 0 39960.000n 0 39960.500n {vdd} 40960.000n {vdd} 40960.500n 0 51960.000n 0 51960.500n {vdd} 52960.000n {vdd} 52960.500n 0 63960.000n 0 63960.500n {vdd} 64960.000n {vdd} 64960.500n 0 75960.000n 0 75960.500n {vdd} 76960.000n {vdd} 76960.500n 0 87960.000n 0 87960.500n {vdd} 88960.000n {vdd} 88960.500n 0)
* pixel follower gate: the reset level (set by the deck), and the signal steps below it after
* phi_r opens
vgreset pix_gr 0 dc 2.316
vgate pix_gs pix_gr pwl(0.000n 0 4600.000n 0 4605.000n 0 5500.000n 0 5505.000n 0 16600.000n 0 16605.000n -0.59737 17500.000n -0.59737 17505.000n 0 28600.000n 0 28605.000n -0.085339 29500.000n -0.085339 29505.000n 0 40600.000n 0 40605.000n -0.51203 41500.000n -0.51203 41505.000n 0 52600.000n 0 52605.000n -0.17068 53500.000n -0.17068 53505.000n 0 64600.000n 0 64605.000n -0.42669 65500.000n -0.42669 65505.000n 0 76600.000n 0 76605.000n -0.25602 77500.000n -0.25602 77505.000n 0 88600.000n 0 88605.000n -0.34136 89500.000n -0.34136 89505.000n 0)
* for the deck's searches
.csparam reset_v=0.95 gate_guess=2.316 follower_gain=0.837
.csparam gate_stop0=4e-07 gate_stop1=8e-07 gate_stop2=1.2e-06
.csparam probes=0 half_guess=0.267 pair_lsb=0.0022
