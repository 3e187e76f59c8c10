* first integrator: ota1 with C1 in series with R2 from out to s, and a lead capacitor across R2
* the loop and noise benches build it from ota and integrator1_network, so that they can reach mid

.subckt integrator1 s out vcm ib code0 code1 code2 code3 code4 vdda vssa
xota vcm s out ib vdda vssa ota
xnet out mid s code0 code1 code2 code3 code4 vdda vssa integrator1_network
.ends integrator1

.subckt integrator1_network out mid s code0 code1 code2 code3 code4 vdda vssa
* r2 = 2.28 kOhm, r2 c1 = 1.8 T at code 13, chosen with r4 c2 over the three corners at once on the fitted model;
* 1.6 T left the model's SNDR at 57.6 dB at ff before the tuning
xr2 out mid vssa sky130_fd_pr__res_high_po w=2 l=12.8

* c1 = 4 x (37 + code) units of 3 x 3 um, 3.97 pF at code 13 at tt
* fixed 148 units, top plates on s; one draw, as one plate would have
xc1 s mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=148 mult=148
xbank s mid code0 code1 code2 code3 code4 vdda vssa integrator1_bank

* lead capacitor, 7 units, 0.139 pF (0.32 ns with r2 at tt), cancels part of the pole that r2 makes with the s node
xclead out mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=7 mult=7

* wire estimates
cw_s s vssa 40f
cw_out out vssa 20f
cw_mid mid vssa 10f
.ends integrator1_network

* bank of 4, 8, 16, 32 and 64 units on code0..code4
.subckt integrator1_bank s mid code0 code1 code2 code3 code4 vdda vssa
xb0 s mid code0 vdda vssa integrator1_bank_bit units=4
xb1 s mid code1 vdda vssa integrator1_bank_bit units=8
xb2 s mid code2 vdda vssa integrator1_bank_bit units=16
xb3 s mid code3 vdda vssa integrator1_bank_bit units=32
xb4 s mid code4 vdda vssa integrator1_bank_bit units=64
.ends integrator1_bank

* one bit: its units with one switch finger each, so that every unit sees the same switch
.subckt integrator1_bank_bit s mid on vdda vssa units=4
xc s bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m={units} mult={units}

* least lvt nfet with a pfet twice as wide, 9.2 kOhm with 19.85 fF is 0.18 ns at tt (0.40 ns at ss) at 0.9 V
* (sizing/switch_tg.txt); about 5 fF a unit at mid when on and 0.7 fF on each side when off. A wider gate
* costs more at mid than it saves in resistance, and a 0.42 um pfet took the droop step to 27 mV
xn bottom on mid vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.42 m={units}
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xp bottom off mid vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m={units}
+ ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}

* local inverter, least size, the code is static
xin off on vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad={0.42*0.29} as={0.42*0.29} pd={2*(0.42+0.29)} ps={2*(0.42+0.29)}
xip off on vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad={0.84*0.29} as={0.84*0.29} pd={2*(0.84+0.29)} ps={2*(0.84+0.29)}
.ends integrator1_bank_bit
