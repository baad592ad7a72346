* hodsar column: core, capacitor bank, reference capacitor, bias and the kit cells between logic and analog

* the core, the bank, C_R and the bias are cells that the sign-off supplies (the core from its extraction)
.include spice/sequencer.spice

* the analog column, driven by logic levels (sequencer outputs or a bench)
.subckt column_analog bus vref ibias phi_r clr_r phi_s clr_s ped strobe b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bias_en bias_hi cmp vdd vddh gnd

* kit cells from logic to analog: one buf_1 a line, but an and2_1 for each switch control
xk_clr clr_r_k clr_r vdd gnd sg13g2_buf_1
xk_cls clr_s_k clr_s vdd gnd sg13g2_buf_1

* Break-before-make interlock. phi_r rises with clr_r's fall, and phi_s with phi_r's fall, on one
* clock edge: switch R closes only once the clear of C_R has been off for a delay, and switch S
* once R's control has been low for the same delay. Each delay is a nor4_1, which pulls up through
* four PMOS in series, charging a cap_cmim, and pulls down through its NMOS at once: a switch is
* blocked at once and released late. R off to S on: 2.0 ns at ff_hot (the fastest), 3.1 at tt,
* 5.6 at ss_cold, where the level shifters alone gave 0.34 ns.
xk_cli clr_r_ok clr_r_k clr_r_k clr_r_k clr_r_k vdd gnd sg13g2_nor4_1
* 0.18 pF: 1.6 ns of delay at ff_hot
xc_cli clr_r_ok gnd cap_cmim w=11u l=11u m=1
xk_phr phi_r_k phi_r clr_r_ok vdd gnd sg13g2_and2_1
* clr_r_k also holds S off while idle: output low, so the four NMOS do not leak
xk_phi phi_r_ok phi_r_k phi_r_k clr_r_k clr_r_k vdd gnd sg13g2_nor4_1
xc_phi phi_r_ok gnd cap_cmim w=11u l=11u m=1
xk_phs phi_s_k phi_s phi_r_ok vdd gnd sg13g2_and2_1
xk_stb strobe_k strobe vdd gnd sg13g2_buf_1
xk_ben bias_en_k bias_en vdd gnd sg13g2_buf_1
xk_bhi bias_hi_k bias_hi vdd gnd sg13g2_buf_1

* comparator decision back to logic
xk_cmp cmp q vdd gnd sg13g2_buf_1

xcore bus inp top phi_r_k clr_r_k phi_s_k clr_s_k tail bias_hi_k strobe_k q qb vdd vddh gnd core

* C_R with its pedestal group; the bank on the other input
xcref inp ped vref vdd gnd cref
xbank top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vref vdd gnd bank

xbias ibias bias_en_k bias_hi_k tail vdd gnd bias

* estimated wire loads of the long nets: the bank's top plate and the reference line
cw_topl top gnd 10f
cw_vref vref gnd 20f

.ends column_analog

.subckt column bus clk rst_n mode start vref ibias done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ vdd vddh gnd

xseq clk rst_n start mode cmp phi_r clr_r phi_s clr_s ped strobe b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bias_en bias_hi done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd gnd sequencer

xana bus vref ibias phi_r clr_r phi_s clr_s ped strobe b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ bias_en bias_hi cmp vdd vddh gnd column_analog

.ends column
