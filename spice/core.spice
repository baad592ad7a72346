* hodsar core: the two samplers, the preamplifier and the latch (the drawn part of the column)
* Each cell's own wiring comes from its extracted layout; the loads below are estimates for the
* nets between the cells, which are not placed yet.

.subckt core bus inp top phi_r clr_r phi_s clr_s tail hi strobe q qb vdd vddh gnd

* samplers R (reset level onto C_R) and S (signal onto the bank), identical and mirrored
xsr bus inp phi_r clr_r vdd vddh gnd sampler
xss bus top phi_s clr_s vdd vddh gnd sampler

* preamplifier: outp rises with inp
xpre inp top outp outn tail hi vdd gnd preamp

* StrongARM latch: q = 1 when inp > top at the strobe
xlat outp outn strobe q qb vdd gnd latch

* estimated loads of the nets between the cells
cw_inp inp gnd 5f
cw_top top gnd 5f
cw_outp outp gnd 2f
cw_outn outn gnd 2f
cw_tail tail gnd 3f
cw_q q gnd 1f
cw_qb qb gnd 1f

.ends core
