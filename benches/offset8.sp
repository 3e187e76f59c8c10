offset8: ota8, ota2_8 and bias8 as unity-gain followers at vcm
.include $ROOT/cells/integrator2_8.spice
vsupply vdda 0 {vdd}
ibias iin 0 20u
vcm_src vcm_src 0 0.9
rvcm vcm_src vcm 5

xbias iin ib1 ib2 vdda 0 bias8
xota1 vcm out1 out1 ib1 vdda 0 ota8
xota2 vcm out2 out2 ib2 vdda 0 ota2_8

* out1 carries the second integrator's r3 to its virtual ground, as in the loop; out2 has no dc load,
* as r4 and c2 and the comparators' inputs take none
xr3 out1 vcm 0 sky130_fd_pr__res_high_po w={r3_8_w} l={r3_8_l}
cw_out1 out1 0 20f
cw_out2 out2 0 30f

.control
set num_threads=1
op
let vos_mv = 1000 * (v(out1) - v(vcm))
let vos2_mv = 1000 * (v(out2) - v(vcm))
print vos_mv vos2_mv
.endc
.end
