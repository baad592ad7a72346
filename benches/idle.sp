* hodsar idle: one fast conversion, then the column idle: current at its pins, whole column on transistors
.include benches/idle_stim.spice
.include benches/bench_supplies.spice
.include benches/column_bench.spice
.include spice/column.spice
.option method=gear reltol=1e-4
.tran 1n {tstop}
.include benches/column_probe.spice
.end
