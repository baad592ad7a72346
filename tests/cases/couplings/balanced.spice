* couplings test case: a core whose pairs are mirror images, but for outp's gnd (10 % less than outn's);
* the cascode nodes' couplings to unnamed nets equal only once those nets count as one;
* inp-top in two parallel pieces (0.5 fF and 250 aF), a level above and a second cell around it
.subckt sampler in out gnd
C0 in gnd 1f
.ends sampler
.subckt core inp top outp outn tail gnd
X0 tail inp xpre_an gnd sg13_lv_nmos w=2.5u l=0.18u m=16
C0 inp top 0.5f
Cw1 top inp 2.5e-16
C2 inp gnd 20f
C3 top gnd 20f
C4 outp gnd 9f
C5 outn gnd 10f
C6 outp xpre_an 3f
C7 outn xpre_ap 3f
C8 outp xpre_ap 1f
C9 outn xpre_an 1f
C10 tail xpre_an 9f
C11 tail xpre_ap 9f
C12 xpre_an net_1_2_3_4 0.4f
C13 xpre_ap net_5_6_7_8 0.5f
C14 net_5_6_7_8 xpre_an 0.1f
C15 tail gnd 5f
.ends core
