* second integrator: R3 from in to s2, ota2 with C2 in series with R4 from out to s2, lead capacitor across R4
* the loop and noise benches build it from ota2 and integrator2_network, so that they can reach mid

.subckt integrator2 in out vcm ib vdda vssa
xota vcm s2 out ib vdda vssa ota2
xnet in out mid s2 vssa integrator2_network
.ends integrator2

.subckt integrator2_network in out mid s2 vssa
* r3 = 100 kOhm, narrow to keep its capacitance off s2
xr3 in s2 vssa sky130_fd_pr__res_high_po w=0.35 l=99.5
* r4 = 12 kOhm, r4 c2 = 1.2 T, chosen with r2 c1 over the three corners at once on the fitted model
xr4 out mid vssa sky130_fd_pr__res_high_po w=1 l=35.78
* c2 = 0.5 pF
xc2 mid s2 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
* lead capacitor, 0.076 pF (0.91 ns with r4 at tt), the least that keeps pm2 near 58 degrees at ss
xclead out mid sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* wire estimates
cw_s2 s2 vssa 20f
cw_out out vssa 30f
cw_mid mid vssa 10f
.ends integrator2_network
