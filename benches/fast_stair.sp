* hodsar fast_stair: fast mode, 8-step staircase at 10 MHz, then two conversions about half scale after 20 us of idle, whole column on transistors
.include benches/fast_stair_stim.spice
.include benches/bench_supplies.spice
.include benches/column_bench.spice
.include spice/column.spice
.option method=gear reltol=1e-4
* 1 TOhm from every node to gnd: the operating point of the extracted column did not converge at tt
* in fast mode without it. About 1 pA a node, far below the idle and energy figures, but the node
* inside each of the bank's and C_R's 1024 cap_cmim units hangs about 0.85 nS on each floating
* comparator input (signoff/pending, stair_charge_loss)
.option rshunt=1e12
* largest time step 5 ns: 1 ns gave the same codes within one code at one level (tt, ss_cold), in
* twice the CPU time
.tran 1n {tstop} 0 5n
.include benches/column_probe.spice
.end
