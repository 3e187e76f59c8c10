* the bench pulls 20 uA out of iin, ib1 and ib2 each source 20 uA into an amplifier of the variant
.subckt bias8 iin ib1 ib2 vdda vssa

* reference diode, gm/id 10 at l 2 (gmid_pfet_01v8, vds 0.4)
xmd iin iin vdda vdda sky130_fd_pr__pfet_01v8 w=33 l=2
+ ad={33*0.29} as={33*0.29} pd={2*(33+0.29)} ps={2*(33+0.29)}

* outputs, one each for ota1 and ota2
xm1 ib1 iin vdda vdda sky130_fd_pr__pfet_01v8 w=33 l=2
+ ad={33*0.29} as={33*0.29} pd={2*(33+0.29)} ps={2*(33+0.29)}
xm2 ib2 iin vdda vdda sky130_fd_pr__pfet_01v8 w=33 l=2
+ ad={33*0.29} as={33*0.29} pd={2*(33+0.29)} ps={2*(33+0.29)}

* wire estimates
cw_iin iin vssa 10f
cw_ib1 ib1 vssa 20f
cw_ib2 ib2 vssa 20f
.ends bias8
