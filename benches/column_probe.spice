* hodsar column bench: run, and write the vectors that hodsar.stair reads to column.dat
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(bus) v(start) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xcol.phi_r) v(xcol.phi_s) v(xcol.xana.bias_en_k) v(xcol.xana.strobe_k) v(vdd) v(vddh) v(vref) v(ibias)
+ i(vm_vdd) i(vm_vddh) i(vm_vref) i(vm_ibias)
run
let phi_r = v(xcol.phi_r)
let phi_s = v(xcol.phi_s)
let bias_en = v(xcol.xana.bias_en_k)
let strobe = v(xcol.xana.strobe_k)
let v_vdd = v(vdd)
let i_vdd = i(vm_vdd)
let v_vddh = v(vddh)
let i_vddh = i(vm_vddh)
let v_vref = v(vref)
let i_vref = i(vm_vref)
let v_ibias = v(ibias)
let i_ibias = i(vm_ibias)
wrdata column.dat bus start done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 phi_r phi_s bias_en strobe v_vdd i_vdd v_vddh i_vddh v_vref i_vref v_ibias i_ibias
* simulation time, which CI prints for the standard staircase
rusage time
.endc
