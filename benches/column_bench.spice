* hodsar column bench: pixel, input buffers, the column and its output loads
* Expects from its deck: clk_s rst_s mode_s start_s (logic sources) and pix_gs (pixel gate source).

* pixel: hv source follower, gate through 1 kOhm, column bus 5 kOhm and 1 pF
rg pix_gs pix_g 1k
xsf bvddh pix_g pix_s 0 sg13_hv_nmos w=2u l=0.5u ng=1 m=1
cbus1 pix_s 0 0.5p
rbus pix_s bus 5k
cbus2 bus 0 0.5p

* column current: 40 uA from a bench hv NMOS mirror, so the follower settles onto the cleared
* 2.2 pF within the 150 ns fast sampling windows
is_ref bvdd is_g 40u
xis_d is_g is_g 0 0 sg13_hv_nmos w=16u l=2u ng=1 m=1
xis_m bus is_g 0 0 sg13_hv_nmos w=16u l=2u ng=1 m=1

* clock and control through kit buffers on the bench supply, 0.5 ns source edges; the clock through a
* kit and2 first, whose other input stops it in long idles (benches/stimulus.py)
xbcg clk_g clk_s clk_run_s bvdd 0 sg13g2_and2_1
xbclk clk clk_g bvdd 0 sg13g2_buf_2
xbrst rst_n rst_s bvdd 0 sg13g2_buf_1
xbmode mode mode_s bvdd 0 sg13g2_buf_1
xbstart start start_s bvdd 0 sg13g2_buf_1

* the column
xcol bus clk rst_n mode start vref ibias done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vddh 0 column

* outputs load: one kit buffer input each
xldone done_l done bvdd 0 sg13g2_buf_1
xlc9 code9_l code9 bvdd 0 sg13g2_buf_1
xlc8 code8_l code8 bvdd 0 sg13g2_buf_1
xlc7 code7_l code7 bvdd 0 sg13g2_buf_1
xlc6 code6_l code6 bvdd 0 sg13g2_buf_1
xlc5 code5_l code5 bvdd 0 sg13g2_buf_1
xlc4 code4_l code4 bvdd 0 sg13g2_buf_1
xlc3 code3_l code3 bvdd 0 sg13g2_buf_1
xlc2 code2_l code2 bvdd 0 sg13g2_buf_1
xlc1 code1_l code1 bvdd 0 sg13g2_buf_1
xlc0 code0_l code0 bvdd 0 sg13g2_buf_1
