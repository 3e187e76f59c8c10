* first integrator of the eight-path variant: ota8 with C1 in series with R2 from out to s, and a lead
* capacitor across R2; every RC product is half of integrator1's on the same code law
* the loop and noise benches build it from ota8 and integrator1_8_network, so that they can reach mid

* r2 c1 = 2.0 T (T = 2.5 ns) at code 13 at tt, 2.52 kOhm, the best worst-corner sqnr of the zero sweep on
* the variant's own figures; the lead is 5 units (0.25 ns with r2), for pm1 of 63.0 degrees at ss at the
* tuned code (loop bench), where 3 units read 60
.param r2_8_l = 14.3 clead1_8_units = 5

.subckt integrator1_8 s out vcm ib code0 code1 code2 code3 code4 vdda vssa
xota vcm s out ib vdda vssa ota8
xnet out mid s code0 code1 code2 code3 code4 vdda vssa integrator1_8_network
.ends integrator1_8

.subckt integrator1_8_network out mid s code0 code1 code2 code3 code4 vdda vssa
xr2 out mid vssa sky130_fd_pr__res_high_po w=2 l={r2_8_l}

* c1 = 2 x (37 + code) units of 3 x 3 um, half of integrator1's at every code
* fixed 74 units, top plates on s; one draw, as one plate would have
xc1 s mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=74 mult=74
xbank s mid code0 code1 code2 code3 code4 vdda vssa integrator1_8_bank

* lead capacitor in whole units, since half of integrator1's 7 units is not one
xclead out mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m={clead1_8_units} mult={clead1_8_units}

* wire estimates, as integrator1's: the array is half as large, but s also runs to eight rf
cw_s s vssa 40f
cw_out out vssa 20f
cw_mid mid vssa 10f
.ends integrator1_8_network

* bank of 2, 4, 8, 16 and 32 units on code0..code4
.subckt integrator1_8_bank s mid code0 code1 code2 code3 code4 vdda vssa
xb0 s mid code0 vdda vssa integrator1_8_bank_bit units=2
xb1 s mid code1 vdda vssa integrator1_8_bank_bit units=4
xb2 s mid code2 vdda vssa integrator1_8_bank_bit units=8
xb3 s mid code3 vdda vssa integrator1_8_bank_bit units=16
xb4 s mid code4 vdda vssa integrator1_8_bank_bit units=32
.ends integrator1_8_bank

* one bit: its units and one native nfet of 0.6 um a unit, gate on the code bit, as in integrator1
.subckt integrator1_8_bank_bit s mid on vdda vssa units=1
xc s bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m={units} mult={units}
xn bottom on mid vssa sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 m={units} mult={units}
+ ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
.ends integrator1_8_bank_bit
