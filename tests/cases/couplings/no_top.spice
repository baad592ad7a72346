* couplings test case: the comparator's input top is missing
.subckt core inp outp outn tail gnd
C1 inp gnd 20f
C3 outn xpre_ap 8f
C4 outp xpre_an 8f
C5 tail xpre_an 11f
.ends core
