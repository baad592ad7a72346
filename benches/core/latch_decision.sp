* hodsar latch alone: decision time at 1 mV, q rising and falling, fast-mode strobe

* Inputs at 0.65 V, below the preamplifier's lowest output level (0.69 V at ss_cold), where
* the latch is slowest.
.param cm=0.65 d=1m
.param e=0.5n
vdd_s vdd 0 {vdd}
vb_vdd bvdd 0 {vdd}

* 1 mV either way, swapped while the latch is in reset: -d, +d, -d
vsig sig 0 pwl(0 {-d} 105n {-d} {105n + e} {d} 205n {d} {205n + e} {-d})
esp inp_s cm_s sig 0 0.5
esn inn_s cm_s sig 0 -0.5
vcm cm_s 0 {cm}

* source: the preamplifier's output, about 120 kOhm and its 30 fF capacitor a side
rsp inp_s inp 100k
rsn inn_s inn 100k
xcp inp 0 cap_cmim w=4.45e-6 l=4.45e-6 m=1
xcn inn 0 cap_cmim w=4.45e-6 l=4.45e-6 m=1

* strobe: 10 MHz, half-cycle 50 ns, through a kit buffer
vclk clk_s 0 pulse(0 {vdd} 50n {e} {e} {50n - e} 100n)
xbclk clk clk_s bvdd 0 sg13g2_buf_1

xlat inp inn clk q qb vdd 0 latch
* q drives the kit buffer back to logic
xlq q_l q bvdd 0 sg13g2_buf_1

.tran 50p 300n

.csparam half={vdd/2}
.control
set num_threads=1
save v(clk) v(q)
run
meas tran clk_second when v(clk)=$&half rise=2
meas tran q_rise when v(q)=$&half rise=1 from=150n
meas tran clk_third when v(clk)=$&half rise=3
meas tran q_fall when v(q)=$&half fall=1 from=250n
let rise_ns = (q_rise - clk_second) * 1e9
let fall_ns = (q_fall - clk_third) * 1e9
let decision_ns = max(rise_ns, fall_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "decision_ns = $&decision_ns"
.endc
.end
