startup: VDDA ramped with the clock running, references after it
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/core_droop.spice

* vdda from 0 to 200 ns, bias current with it
vsupply_src supply_src 0 pwl(0 0 200n {vdd})
rsupply supply_src vdda 1
ibias_src ibias 0 pwl(0 0 200n 20u)

* references from 250 to 450 ns, after vdda, each through 5 ohm
vcm_src vcm_src 0 pwl(0 0 250n 0 450n 0.9)
rvcm vcm_src vcm 5
vrefp_src vrefp_src 0 pwl(0 0 250n 0 450n 1.5)
rvrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 pwl(0 0 250n 0 450n 0.3)
rvrefn vrefn_src vrefn 5

* the core rail is up before the modulator
vrail_src rail_src 0 1.80
rrail rail_src vrail 1

* 200 MHz from a 50 ohm generator, running from the start, into a buffer on vdda
vgen gen 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rgen gen clkin 50
xpa clka clkin vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna clka clkin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb clk200 clka vdda vdda sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb clk200 clka 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

xdut vrail clk200 vcm vrefp vrefn ibias b0 b1 b2 b3 clk50 vdda 0 core_droop

* decimator inputs, standard-cell pins and wire
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f

.options klu

* uic starts every node at 0 V, and no .ic resets the integrators
.save v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
+ i(vrefp_src) i(vrefn_src) i(vcm_src) v(vrefp_src) v(vrefn_src) v(vcm_src)
.tran 5n 2504.5n 4.5n uic

.control
set num_threads=1
run
rusage time traniter tranpoints rejected loadtime
wrdata pins.txt v(vdda) i(vrefp_src) i(vrefn_src) i(vcm_src) v(vrefp_src) v(vrefn_src) v(vcm_src)
linearize v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
wrdata bits.txt v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
.endc
.end
