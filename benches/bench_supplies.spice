* hodsar bench supplies: metered column supplies, reference, bias current and the bench's own supplies

* column supplies, each through a 0 V meter (positive current flows into the column)
vs_vdd vdd_s 0 {vdd}
vm_vdd vdd_s vdd 0
vs_vddh vddh_s 0 {vddh}
vm_vddh vddh_s vddh 0

* reference: 0.6 V through 100 Ohm, with 1 pF of line capacitance at the pin
vs_vref vref_s 0 0.6
rs_vref vref_s vref_m 100
cs_vref vref_m 0 1p
vm_vref vref_m vref 0

* bench supplies (pixel, mirrors, input buffers), not metered
vb_vdd bvdd 0 {vdd}
vb_vddh bvddh 0 {vddh}

* bias current: ibias_ref through a bench PMOS mirror on its own supply
.param ibias_ref=4u
ib_ref ib_g 0 {ibias_ref}
xib_d ib_g ib_g bvdd bvdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xib_m ib_o ib_g bvdd bvdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vm_ibias ib_o ibias 0

