* hodsar core: the two samplers, the preamplifier and the latch (the drawn part of the column)
* Drawn as one cell (layout/core.tcl); the wiring between the cells comes from its extraction.

.subckt core bus inp top phi_r clr_r phi_s clr_s tail hi strobe q qb vdd vddh gnd

* samplers R (reset level onto C_R) and S (signal onto the bank), identical and mirrored
xsr bus inp phi_r clr_r vdd vddh gnd sampler
xss bus top phi_s clr_s vdd vddh gnd sampler

* preamplifier: outp rises with inp
xpre inp top outp outn tail hi vdd gnd preamp

* StrongARM latch: q = 1 when inp > top at the strobe
xlat outp outn strobe q qb vdd gnd latch

.ends core
