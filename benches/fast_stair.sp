* hodsar fast_stair: fast mode, 8-step staircase at 10 MHz, then two conversions about half scale after 20 us of idle, whole column on transistors
.include benches/fast_stair_stim.spice
.include benches/bench_supplies.spice
.include benches/column_bench.spice
.include spice/column.spice
.option method=gear reltol=1e-4
.tran 1n {tstop}
.include benches/column_probe.spice
.end
