* second integrator: R3 from in to s2, ota2 with C2 in series with R4 from out to s2, lead capacitor across R4
* the loop and noise benches build it from ota2 and integrator2_network, so that they can reach mid

* r3 = 50.6 kOhm, r3 c2 = 50 ns at code 13; w 0.69 follows the unit resistor over the corners (the passives
* deck's r3 over its unit is 1.4 % low at ss and 1.5 % high at ff) and is narrow enough to keep its
* capacitance off s2; the windows and offset decks load out1 with the same r3
.param r3_w = 0.69 r3_l = 106.3

.subckt integrator2 in out vcm ib code0 code1 code2 code3 code4 vdda vssa
xota vcm s2 out ib vdda vssa ota2
xnet in out mid s2 code0 code1 code2 code3 code4 vdda vssa integrator2_network
.ends integrator2

.subckt integrator2_network in out mid s2 code0 code1 code2 code3 code4 vdda vssa
xr3 in s2 vssa sky130_fd_pr__res_high_po w={r3_w} l={r3_l}
* r4 = 4.53 kOhm, r4 c2 = 0.9 T at code 13, chosen with r2 c1 and both leads over the three corners at once;
* w 2 for 53 um2, so that its mismatch stays within the tuner's residual (tune bench: at most 0.67 % over 10
* samples at tt)
xr4 out mid vssa sky130_fd_pr__res_high_po w=2 l=26.7

* c2 = 37 + code units of 3 x 3 um, 0.99 pF at code 13 at tt, so that one step is one unit
* fixed 37 units, top plates on s2
xc2 s2 mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=37 mult=37
xbank s2 mid code0 code1 code2 code3 code4 vdda vssa integrator2_bank

* lead capacitor, 11 units, 0.218 pF (0.99 ns with r4 at tt), for pm2: 66.3 degrees at ss at the tuned code (loop bench)
xclead out mid sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=11 mult=11

* wire estimates
cw_s2 s2 vssa 20f
cw_out out vssa 30f
cw_mid mid vssa 10f
.ends integrator2_network

* bank of 1, 2, 4, 8 and 16 units on code0..code4
.subckt integrator2_bank s2 mid code0 code1 code2 code3 code4 vdda vssa
xb0 s2 mid code0 vdda vssa integrator2_bank_bit units=1
xb1 s2 mid code1 vdda vssa integrator2_bank_bit units=2
xb2 s2 mid code2 vdda vssa integrator2_bank_bit units=4
xb3 s2 mid code3 vdda vssa integrator2_bank_bit units=8
xb4 s2 mid code4 vdda vssa integrator2_bank_bit units=16
.ends integrator2_bank

* one bit: its units and one native nfet of 0.6 um a unit, gate on the code bit
.subckt integrator2_bank_bit s2 mid on vdda vssa units=1
xc s2 bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m={units} mult={units}

* native nfet at the kit's least length, no pfet: 10 kOhm or less a unit over mid's swing at ss (0.2 ns with
* its unit) for 1.6 fF a unit at mid when on and 0.4 fF when off (sizing/switch_bank.txt). The low-threshold
* gate had 17 kOhm for 4.8 fF at 0.9 V, and a regular gate at 0.15 um reads 231 kOhm there at ss.
* Off, it leaks 70 MOhm a unit at ff, so an off bit joins the bank below about 100 kHz
xn bottom on mid vssa sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 m={units} mult={units}
+ ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
.ends integrator2_bank_bit
