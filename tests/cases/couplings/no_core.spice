* couplings test case: the core's subcircuit is not closed
.subckt core inp top outp outn tail gnd
C0 inp top 0.5f
C3 outn xpre_ap 8f
C4 outp xpre_an 8f
C5 tail xpre_an 11f
