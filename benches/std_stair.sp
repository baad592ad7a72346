* hodsar std_stair: standard mode, 8-step staircase at 1 MHz, whole column on transistors
.include benches/std_stair_stim.spice
.include benches/bench_supplies.spice
.include benches/column_bench.spice
.include spice/column.spice
.option method=gear reltol=1e-4
.tran 1n {tstop}
.include benches/column_probe.spice
.end
