* first integrator: ota1 with C1 in series with R2 from out to s, and a lead capacitor across R2
* the loop and noise benches build it from ota and integrator1_network, so that they can reach mid

.subckt integrator1 s out vcm ib vdda vssa
xota vcm s out ib vdda vssa ota
xnet out mid s vssa integrator1_network
.ends integrator1

.subckt integrator1_network out mid s vssa
* r2 = 2.25 kOhm, r2 c1 = 1.8 T, chosen with r4 c2 over the three corners at once on the fitted model;
* 1.6 T left the model's SNDR at 57.6 dB at ff, where the rc products fall by about 20 %
xr2 out mid vssa sky130_fd_pr__res_high_po w=2 l=12.68
* c1 = 4.0 pF, twice the first drawn core's with rin halved
xc1 mid s sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
* lead capacitor, 0.134 pF (0.30 ns with r2 at tt), cancels part of the pole that r2 makes with the s node
xclead out mid sky130_fd_pr__cap_mim_m3_1 w=8.02 l=8.02

* wire estimates
cw_s s vssa 40f
cw_out out vssa 20f
cw_mid mid vssa 10f
.ends integrator1_network
