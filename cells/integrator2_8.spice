* second integrator of the eight-path variant: R3 from in to s2, ota2_8 with C2 in series with R4 from out
* to s2, lead capacitor across R4; C2 and its bank are integrator2's, and R3 and R4 are halved
* the loop and noise benches build it from ota2_8 and integrator2_8_network, so that they can reach mid

* r3 = 25.3 kOhm, r3 c2 = 25 ns at code 13, half of integrator2's at its width; the windows and offset
* decks load out1 with the same r3
.param r3_8_w = 0.69 r3_8_l = 52.6

* r4 c2 = 1.77 T (T = 2.5 ns) at code 13 at tt, 4.46 kOhm at w 2, on the plateau of the zero sweep over
* the three corners, where 1.2 T lost about 3.5 dB; the lead is 14 units (1.24 ns with r4), for pm2 of
* 58.8, 60.0 and 59.4 degrees at tt, ss and ff at the tuned code (loop bench), where 11 units read 56.8 at tt
.param r4_8_l = 26.25 clead2_8_units = 14

.subckt integrator2_8 in out vcm ib code0 code1 code2 code3 code4 vdda vssa
xota vcm s2 out ib vdda vssa ota2_8
xnet in out mid s2 code0 code1 code2 code3 code4 vdda vssa integrator2_8_network
.ends integrator2_8

.subckt integrator2_8_network in out mid s2 code0 code1 code2 code3 code4 vdda vssa
xr3 in s2 vssa sky130_fd_pr__res_high_po w={r3_8_w} l={r3_8_l}
xr4 out mid vssa sky130_fd_pr__res_high_po w=2 l={r4_8_l}

* c2 = 37 + code units of 3 x 3 um, 0.99 pF at code 13 at tt, so that one step is one unit
* fixed 37 units, top plates on s2
xc2 s2 mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=37 mult=37
xbank s2 mid code0 code1 code2 code3 code4 vdda vssa integrator2_8_bank

xclead out mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m={clead2_8_units} mult={clead2_8_units}

* wire estimates
cw_s2 s2 vssa 20f
cw_out out vssa 30f
cw_mid mid vssa 10f
.ends integrator2_8_network

* bank of 1, 2, 4, 8 and 16 units on code0..code4
.subckt integrator2_8_bank s2 mid code0 code1 code2 code3 code4 vdda vssa
xb0 s2 mid code0 vdda vssa integrator2_8_bank_bit units=1
xb1 s2 mid code1 vdda vssa integrator2_8_bank_bit units=2
xb2 s2 mid code2 vdda vssa integrator2_8_bank_bit units=4
xb3 s2 mid code3 vdda vssa integrator2_8_bank_bit units=8
xb4 s2 mid code4 vdda vssa integrator2_8_bank_bit units=16
.ends integrator2_8_bank

* one bit: its units and one native nfet of 0.6 um a unit, gate on the code bit, as in integrator2
.subckt integrator2_8_bank_bit s2 mid on vdda vssa units=1
xc s2 bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m={units} mult={units}
xn bottom on mid vssa sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 m={units} mult={units}
+ ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
.ends integrator2_8_bank_bit
