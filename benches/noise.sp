* hodsar noise: an estimate of the standard mode's input-referred noise, from .noise of the preamplifier plus kT/C of both samples, in LSB of the measured full scale

* the column's analog part, for the full-scale step that sets the LSB
.include benches/bench_supplies.spice
.include benches/phase_sequence.spice

* the bench's bias current into a second bias cell, standard setting (en = 1, hi = 0)
iref 0 ibias_n {ibias_ref}
ven en 0 {vdd}
vhi hi 0 0

* differential drive at the column's common mode (0.95 V reset level plus the 28 mV pedestal),
* then at 1.0 V, through noiseless controlled sources; the figure is the worse of the two
vcm cm 0 0.978
vid id 0 0 ac 1
einp inp cm id 0 0.5
einn inn cm id 0 -0.5

* preamp with its own output caps, loaded by the latch in its reset phase
xpa inp inn outp outn tail hi vdd 0 preamp
xb ibias_n en hi tail vdd 0 bias
vclk clk 0 0
xl outp outn clk q qb vdd 0 latch

* simulator temperature in kelvin, for kT/C
btemp tk 0 v=temper+273.15

.control
set num_threads=1

* full-scale step of the top plate: every bit at once, from a low signal level
alterparam all_bits = 1
alterparam d = 0.5
reset
tran 1n $&t_stop
meas tran top_before find v(xana.top) at=$&t_look_before
meas tran top_after find v(xana.top) at=$&t_look_after
let lsb = (top_after - top_before) / 1023
set lsb = "$&lsb"

option sparse
let lsb_mv = $lsb*1e3
echo "lsb_mv = $&lsb_mv"

* Output noise is integrated from 1 kHz. Flicker noise below the conversion rate still differs
* from one conversion to the next, so it is counted. kT/C is that of C_R and C_bank, each 1024
* unit cap_cmim of 1.14 um x 1.14 um: the unit is estimated from 1.5 fF/um2 and 40 aF/um as
* 2.13 fF, so each capacitor is about 2.18 pF.

* common mode 0.978 V
alter vcm dc = 0.978
op
let tkel = v(tk)
set tkel = "$&tkel"
ac lin 1 1k 1k
let again = abs(v(outp)-v(outn))
set again = "$&again"
noise v(outp,outn) vid dec 20 1k 100g
setplot noise2
let pre = onoise_total/$again
let cunit = 1.5e-15*1.14*1.14 + 40e-18*4*1.14
let csample = 1024*cunit
let ktc = sqrt(2*1.380649e-23*$tkel/csample)
let total = sqrt(pre^2 + ktc^2)
let pre_mv = pre*1e3
let ktc_mv = ktc*1e3
let total_mv = total*1e3
let noise_lsb_col = total/$lsb
set noise_lsb_col = "$&noise_lsb_col"
echo "noise_preamp_mv_col = $&pre_mv"
echo "noise_ktc_mv_col = $&ktc_mv"
echo "noise_total_mv_col = $&total_mv"
echo "noise_gain_col = $again"
echo "noise_lsb_col = $noise_lsb_col"

* common mode 1.0 V
alter vcm dc = 1.0
op
let tkel = v(tk)
set tkel = "$&tkel"
ac lin 1 1k 1k
let again = abs(v(outp)-v(outn))
set again = "$&again"
noise v(outp,outn) vid dec 20 1k 100g
setplot noise4
let pre = onoise_total/$again
let cunit = 1.5e-15*1.14*1.14 + 40e-18*4*1.14
let csample = 1024*cunit
let ktc = sqrt(2*1.380649e-23*$tkel/csample)
let total = sqrt(pre^2 + ktc^2)
let pre_mv = pre*1e3
let ktc_mv = ktc*1e3
let total_mv = total*1e3
let noise_lsb_1v0 = total/$lsb
set noise_lsb_1v0 = "$&noise_lsb_1v0"
echo "noise_preamp_mv_1v0 = $&pre_mv"
echo "noise_ktc_mv_1v0 = $&ktc_mv"
echo "noise_total_mv_1v0 = $&total_mv"
echo "noise_gain_1v0 = $again"
echo "noise_lsb_1v0 = $noise_lsb_1v0"

let nl_col = $noise_lsb_col
let nl_1v0 = $noise_lsb_1v0
let noise_lsb = max(nl_col, nl_1v0)
echo "noise_lsb = $&noise_lsb"
echo "noise_temp_k = $tkel"
.endc
.end
