* first integrator: ota1 with C1 in series with R2 from out to s, and a lead capacitor across R2
* the loop and noise benches build it from ota and integrator1_network, so that they can reach mid

.subckt integrator1 s out vcm ib code0 code1 code2 code3 code4 vdda vssa
xota vcm s out ib vdda vssa ota
xnet out mid s code0 code1 code2 code3 code4 vdda vssa integrator1_network
.ends integrator1

.subckt integrator1_network out mid s code0 code1 code2 code3 code4 vdda vssa
* r2 = 1.89 kOhm, r2 c1 = 1.5 T at code 13, chosen with r4 c2 and both leads over the three corners at once
* (model bench 61.15, 60.69 and 61.05 dB at tt, ss and ff, against 59.21, 59.61 and 59.19 at 1.8 T and 1.2 T);
* lower zeros broke the droop step on earlier loops (design review R38), and here it reads 4.17 mV at tt
xr2 out mid vssa sky130_fd_pr__res_high_po w=2 l=10.4

* c1 = 4 x (37 + code) units of 3 x 3 um, 3.97 pF at code 13 at tt
* fixed 148 units, top plates on s; one draw, as one plate would have
xc1 s mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=148 mult=148
xbank s mid code0 code1 code2 code3 code4 vdda vssa integrator1_bank

* lead capacitor, 12 units, 0.238 pF (0.45 ns with r2 at tt), cancels part of the pole that r2 makes with the s node
* and pays for ota1's wider pair; pm1 reads 62.3 degrees at ss and code 31 (loop bench)
xclead out mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=12 mult=12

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

* one bit: its units and one native nfet of 0.6 um a unit, gate on the code bit
.subckt integrator1_bank_bit s mid on vdda vssa units=1
xc s bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m={units} mult={units}

* native nfet at the kit's least length, no pfet: 10 kOhm or less a unit over mid's swing at ss (0.2 ns with
* its unit) for 1.6 fF a unit at mid when on and 0.4 fF when off (sizing/switch_bank.txt). The low-threshold
* gate had 17 kOhm for 4.8 fF at 0.9 V, and a regular gate at 0.15 um reads 231 kOhm there at ss.
* Off, it leaks 70 MOhm a unit at ff, so an off bit joins the bank below about 100 kHz
xn bottom on mid vssa sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 m={units} mult={units}
+ ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
.ends integrator1_bank_bit
