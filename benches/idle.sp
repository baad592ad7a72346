* hodsar idle: one fast conversion, then the column idle: current at its pins, whole column on transistors
.include benches/idle_stim.spice
.include benches/bench_supplies.spice
.include benches/column_bench.spice
.include spice/column.spice
.option method=gear reltol=1e-4
* largest time step 5 ns: the idle current is read as an average over microseconds
.tran 1n {tstop} 0 5n
.include benches/column_probe.spice
.end
