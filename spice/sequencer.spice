* SAR sequencer, sar_seq run by Verilator in d_cosim between bridges at the corner's vdd

.subckt sequencer clk rst_n start mode cmp phi_r clr_r phi_s clr_s ped strobe
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bias_en bias_hi done
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd gnd

* inputs, one threshold at vdd/2
ain [%vd(clk gnd) %vd(rst_n gnd) %vd(start gnd) %vd(mode gnd) %vd(cmp gnd)]
+ [dclk drst_n dstart dmode dcmp] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* sar_seq_cosim, MSB first in each node list
* Use one instance per deck, because the library keeps its output state in statics and a second
* instance crashes ngspice. A missing library gives only a warning and every output stays low,
* so a bench must check that done rises.
aseq [dclk drst_n dstart dmode dcmp]
+ [dphi_r dclr_r dphi_s dclr_s dped dstrobe db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dbias_en dbias_hi ddone dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ seq_logic
* delay is the clock-to-output time of the logic
.model seq_logic d_cosim(simulation="$ROOT/build/seq/sar_seq.so" delay=0.3n)

* outputs, rail to rail
aout [dphi_r dclr_r dphi_s dclr_s dped dstrobe db9 db8 db7 db6 db5 db4 db3 db2 db1 db0
+ dbias_en dbias_hi ddone dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [%vd(phi_r gnd) %vd(clr_r gnd) %vd(phi_s gnd) %vd(clr_s gnd) %vd(ped gnd) %vd(strobe gnd)
+ %vd(b9 gnd) %vd(b8 gnd) %vd(b7 gnd) %vd(b6 gnd) %vd(b5 gnd) %vd(b4 gnd) %vd(b3 gnd) %vd(b2 gnd)
+ %vd(b1 gnd) %vd(b0 gnd) %vd(bias_en gnd) %vd(bias_hi gnd) %vd(done gnd)
+ %vd(code9 gnd) %vd(code8 gnd) %vd(code7 gnd) %vd(code6 gnd) %vd(code5 gnd) %vd(code4 gnd)
+ %vd(code3 gnd) %vd(code2 gnd) %vd(code1 gnd) %vd(code0 gnd)] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

.ends sequencer
