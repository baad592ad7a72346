* couplings test case: a capacitor line with no value
.subckt core inp top outp outn tail gnd
C0 inp top 0.5f
C1 inp gnd
C3 outn xpre_ap 8f
C4 outp xpre_an 8f
C5 tail xpre_an 11f
.ends core
