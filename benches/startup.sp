startup: VDDA ramped with the clock running, references after it, then the tuner
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/rctune.spice
.include $ROOT/cells/core_droop.spice
.include $ROOT/benches/sources.spice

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

xdut vrail clk200 vcm vrefp vrefn ibias b0 b1 b2 b3 clk50 code0 code1 code2 code3 code4
+ reset charge strobe tuned cmp cmpb vdda 0 core_droop

* reset released once the references have settled, which the datasheet's power-up order asks for,
* because a top bit decided while vrefp is still rising caps the code until the next release
vrst rst_n 0 pwl(0 0 500n 0 500.1n {vdd})

* tuner and decimator in verilator, one vector each way, bridges with real delays
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model logic d_cosim simulation="$ROOT/build/core_logic_cosim.so" delay=10p
abits [clk50 rst_n cmp cmpb b3 b2 b1 b0 ratio1 ratio0] [dclk drst dcmp dcmpb db3 db2 db1 db0 dratio1 dratio0] tobit
alogic [dclk drst dcmp dcmpb db3 db2 db1 db0 dratio1 dratio0]
+ [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset
+ dvalid dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] logic

* ratio code 0, division by 16
vratio1 ratio1 0 0
vratio0 ratio0 0 0
atune [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset]
+ [tuned code4 code3 code2 code1 code0 strobe charge reset] tolevel

* decimator inputs, standard-cell pins and wire
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f
ccmp cmp 0 2f
ccmpb cmpb 0 2f

.options klu xtrtol=7

* uic starts every node at 0 V, and no .ic resets the integrators
.save v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
+ i(vrefp_src) i(vrefn_src) i(vcm_src) v(vrefp_src) v(vrefn_src) v(vcm_src) v(rst_n) v(tuned)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
* steps of at most 50 ps, so that the tuner's decisions beside the running modulator follow its inputs
.tran 5n 2503.5n 3.5n 50p uic

.control
set num_threads=1
run
rusage time traniter tranpoints rejected loadtime
meas tran release_at when v(rst_n)=0.9 rise=1
meas tran tuned_at when v(tuned)=0.9 rise=1
let last = length(time) - 1
let code = (v(code0)[last] gt 0.9) + 2 * (v(code1)[last] gt 0.9) + 4 * (v(code2)[last] gt 0.9) + 8 * (v(code3)[last] gt 0.9) + 16 * (v(code4)[last] gt 0.9)
let tuned_ns = 1e9 * (tuned_at - release_at)
print code tuned_ns
wrdata pins.txt v(vdda) i(vrefp_src) i(vrefn_src) i(vcm_src) v(vrefp_src) v(vrefn_src) v(vcm_src)
linearize v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
wrdata bits.txt v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
.endc
.end
