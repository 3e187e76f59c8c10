droop8: 100 mV rail step tracked by the eight-path variant at ratio 16, tuned at power-up, and its decimator
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/cells/quantizer8.spice
.include $ROOT/cells/rctune.spice
.include $ROOT/cells/core_droop8.spice
.include $ROOT/benches/sources.spice

* the step comes after tuned and the first settled word; droop_post.py reads its time from step.txt
.param step_at = 800n
.csparam step_at = {step_at}
* the zeros in force, r2_8_l and r4_8_l of the integrator cells, or a run's own through --at
.csparam r2_l = {r2_8_l}
.csparam r4_l = {r4_8_l}
xsrc vrail vcm vrefp vrefn ibias clk400 vdda 0 bench_sources8 rail=1.80 step=-0.10 step_at={step_at}
xdut vrail clk400 vcm vrefp vrefn ibias b0 b1 b2 b3 b4 b5 b6 b7 retime0 retime1 clk50
+ code0 code1 code2 code3 code4 reset charge strobe tuned cmp cmpb vdda 0 core_droop8

* reset, released after the references and the phase generator have settled; the tuner starts
* at the release and the decimator at tuned
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})

* core_logic8 in verilator, one vector each way, bridges with real delays
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model toword dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model logic d_cosim simulation="$ROOT/build/core_logic8_cosim.so" delay=10p
abits [clk50 rst_n cmp cmpb retime0 retime1 b7 b6 b5 b4 b3 b2 b1 b0 ratio1 ratio0]
+ [dclk drst dcmp dcmpb dretime0 dretime1 db7 db6 db5 db4 db3 db2 db1 db0 dratio1 dratio0] tobit
alogic [dclk drst dcmp dcmpb dretime0 dretime1 db7 db6 db5 db4 db3 db2 db1 db0 dratio1 dratio0]
+ [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset
+ dvalid dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] logic

* ratio code 0, division by 16, a word every two clk50 cycles
vratio1 ratio1 0 0
vratio0 ratio0 0 0

atune [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset]
+ [tuned code4 code3 code2 code1 code0 strobe charge reset] tolevel

aword [dvalid dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [valid w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] toword

* retiming flops and decimator clock, standard-cell pins and wire, as in the dc_track8 deck
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cb4 b4 0 8f
cb5 b5 0 8f
cb6 b6 0 8f
cb7 b7 0 8f
cclk50 clk50 0 8f
cretime0 retime0 0 20f
cretime1 retime1 0 20f
ccmp cmp 0 2f
ccmpb cmpb 0 2f

* integrators start at vcm, as after a reset, so the loop does not start from a railed state
.ic v(xdut.out1)=0.9 v(xdut.out2)=0.9 v(xdut.s)=0.9

* ngspice lowers trtol to 1 when XSPICE devices are present; the bridges only sample the bits and
* drive unloaded nodes, so the analog default of 7 is restored, as in the four-path droop deck
.options klu xtrtol=7

* five words of 40 ns from 1.5 us after the step
.save v(clk50) v(valid) v(w15) v(w14) v(w13) v(w12) v(w11) v(w10) v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2)
+ v(w1) v(w0) v(vrail) v(vdda) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(retime0) v(retime1)
+ v(rst_n) v(tuned) v(code0) v(code1) v(code2) v(code3) v(code4)
* steps of at most 50 ps, so that the tuner's decisions beside the running modulator follow its inputs
.tran 5n {step_at + 1760n} 0 50p

.control
set num_threads=1
run
rusage time traniter tranpoints rejected loadtime
meas tran release_at when v(rst_n)=0.9 rise=1
meas tran tuned_at when v(tuned)=0.9 rise=1
let last = length(time) - 1
let code = (v(code0)[last] gt 0.9) + 2 * (v(code1)[last] gt 0.9) + 4 * (v(code2)[last] gt 0.9) + 8 * (v(code3)[last] gt 0.9) + 16 * (v(code4)[last] gt 0.9)
let tuned_ns = 1e9 * (tuned_at - release_at)
let r2_8_l = $&r2_l
let r4_8_l = $&r4_l
print code tuned_ns r2_8_l r4_8_l
let step_at_ns = 1e9 * $&step_at
print step_at_ns > step.txt
wrdata words.txt v(clk50) v(valid) v(w15) v(w14) v(w13) v(w12) v(w11) v(w10) v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2) v(w1) v(w0) v(vrail) v(vdda) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(retime0) v(retime1)
.endc
.end
