* couplings test case: the review's unmirrored preamplifier in small: outn-ap 8 fF against
* outp-an 0.4 fF, tail-an 11.6 fF against tail-ap 5.8 fF, and couplings under the floor
.subckt core inp top outp outn tail gnd
C0 inp top 12.9f
C1 inp gnd 20f
C2 top gnd 20f
C3 outn xpre_ap 8f
C4 outp xpre_an 0.4f
C5 tail xpre_an 11.6f
C6 tail xpre_ap 5.8f
C7 outp gnd 10f
C8 outn gnd 10f
C9 inp bus 0.15f
C10 top bus 0.05f
.ends core
