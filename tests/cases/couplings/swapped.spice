* couplings test case: unbalanced.spice with each unequal pair the other way round: outp-an 8 fF against
* outn-ap 0.4 fF, tail-ap 11.6 fF against tail-an 5.8 fF, and couplings under the floor
.subckt core inp top outp outn tail gnd
C0 inp top 12.9f
C1 inp gnd 20f
C2 top gnd 20f
C3 outn xpre_ap 0.4f
C4 outp xpre_an 8f
C5 tail xpre_an 5.8f
C6 tail xpre_ap 11.6f
C7 outp gnd 10f
C8 outn gnd 10f
C9 inp bus 0.15f
C10 top bus 0.05f
.ends core
