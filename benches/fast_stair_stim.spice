* fast_stair stimulus, written by benches/stimulus.py: do not edit
.param half=50n tstop=53.5000u
* clock, rising at every whole period from t = 0
vclk clk_s 0 pulse(0 {vdd} 0 0.5n 0.5n {half-0.5n} {2*half})
* reset released at the first falling edge
vrst rst_s 0 pwl(0 0 50.000n 0 50.500n {vdd})
vmode mode_s 0 {vdd}
* start, one period wide, rising shortly before the sampling edge
vstart start_s 0 pwl(0.000n 0 480.000n 0 480.500n {vdd} 580.000n {vdd} 580.500n 0 1780.000n 0 1780.500n {vdd} 1880.000n {vdd} 1880.500n 0 3080.000n 0 3080.500n {vdd} 3180.000n {vdd} 3180.500n 0 4380.000n 0 4380.500n {vdd} 4480.000n {vdd} 4480.500n 0 5680.000n 0 5680.500n {vdd} 5780.000n {vdd} 5780.500n 0 6980.000n 0 6980.500n {vdd} 7080.000n {vdd} 7080.500n 0 8280.000n 0 8280.500n {vdd} 8380.000n {vdd} 8380.500n 0 9580.000n 0 9580.500n {vdd} 9680.000n {vdd} 9680.500n 0 30880.000n 0 30880.500n {vdd} 30980.000n {vdd} 30980.500n 0 52180.000n 0 52180.500n {vdd} 52280.000n {vdd} 52280.500n 0)
* pixel follower gate: reset level, signal after phi_r opens, reset again after phi_s
vgate pix_gs 0 pwl(0.000n 2.316 660.000n 2.316 665.000n 2.316 900.000n 2.316 905.000n 2.316 1960.000n 2.316 1965.000n 1.7186 2200.000n 1.7186 2205.000n 2.316 3260.000n 2.316 3265.000n 2.2307 3500.000n 2.2307 3505.000n 2.316 4560.000n 2.316 4565.000n 1.804 4800.000n 1.804 4805.000n 2.316 5860.000n 2.316 5865.000n 2.1453 6100.000n 2.1453 6105.000n 2.316 7160.000n 2.316 7165.000n 1.8893 7400.000n 1.8893 7405.000n 2.316 8460.000n 2.316 8465.000n 2.06 8700.000n 2.06 8705.000n 2.316 9760.000n 2.316 9765.000n 1.9746 10000.000n 1.9746 10005.000n 2.316 31060.000n 2.316 31065.000n 1.9996 31300.000n 1.9996 31305.000n 2.316 52360.000n 2.316 52365.000n 1.9944 52600.000n 1.9944 52605.000n 2.316)
