droop: 100 mV rail step tracked by the modulator, tuned at power-up, and the decimator
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/rctune.spice
.include $ROOT/cells/core_droop.spice
.include $ROOT/benches/sources.spice

* the step comes after tuned and the first settled word; droop_post.py reads its time from step.txt
.param step_at = 800n
.csparam step_at = {step_at}
xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail=1.80 step=-0.10 step_at={step_at}
xdut vrail clk200 vcm vrefp vrefn ibias b0 b1 b2 b3 clk50 code0 code1 code2 code3 code4
+ reset charge strobe tuned cmp cmpb vdda 0 core_droop

* reset, released after the references and the phase generator have settled; the tuner starts
* at the release and the decimator at tuned
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})

* tuner and decimator in verilator, one vector each way, bridges with real delays
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model toword dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model logic d_cosim simulation="$ROOT/build/core_logic_cosim.so" delay=10p
abits [clk50 rst_n cmp cmpb b3 b2 b1 b0 ratio1 ratio0] [dclk drst dcmp dcmpb db3 db2 db1 db0 dratio1 dratio0] tobit
alogic [dclk drst dcmp dcmpb db3 db2 db1 db0 dratio1 dratio0]
+ [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset
+ dvalid dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] logic

* ratio code 0, division by 16
vratio1 ratio1 0 0
vratio0 ratio0 0 0

* code from the tuner, or static for code >= 0 with the tuner's own word left unused
.param code = -1
atune [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset]
+ [tuned found4 found3 found2 found1 found0 strobe charge reset] tolevel
* numparam reads a conditional inside a b source's expression as its first branch alone, which
* held every code pin at 1 V, so the selection is made in .param lines first
.param follow = {code < 0 ? 1 : 0}
.param fixed0 = {code < 0 ? 0 : vdd * (floor(code/1) - 2*floor(code/2))}
.param fixed1 = {code < 0 ? 0 : vdd * (floor(code/2) - 2*floor(code/4))}
.param fixed2 = {code < 0 ? 0 : vdd * (floor(code/4) - 2*floor(code/8))}
.param fixed3 = {code < 0 ? 0 : vdd * (floor(code/8) - 2*floor(code/16))}
.param fixed4 = {code < 0 ? 0 : vdd * (floor(code/16) - 2*floor(code/32))}
bcode0 code0 0 v = {follow} * v(found0) + {fixed0}
bcode1 code1 0 v = {follow} * v(found1) + {fixed1}
bcode2 code2 0 v = {follow} * v(found2) + {fixed2}
bcode3 code3 0 v = {follow} * v(found3) + {fixed3}
bcode4 code4 0 v = {follow} * v(found4) + {fixed4}

aword [dvalid dw15 dw14 dw13 dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [valid w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] toword

* standard-cell pin loads
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f
ccmp cmp 0 2f
ccmpb cmpb 0 2f

* integrators start at vcm, as after a reset, so the loop does not start from a railed state
.ic v(xdut.out1)=0.9 v(xdut.out2)=0.9 v(xdut.s)=0.9

* ngspice lowers trtol to 1 when XSPICE devices are present, which doubled the run time
* the bridges only sample the bits and drive unloaded nodes, so the analog default of 7 is restored
* reltol stays at its default of 1e-3, as in the dc_track deck, for the comparators' decisions
.options klu xtrtol=7

* five words from 1.5 us after the step
.save v(clk50) v(valid) v(w15) v(w14) v(w13) v(w12) v(w11) v(w10) v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2)
+ v(w1) v(w0) v(vrail) v(vdda) v(b0) v(b1) v(b2) v(b3) v(rst_n) v(tuned)
+ v(code0) v(code1) v(code2) v(code3) v(code4)
* steps of at most 50 ps, so that the tuner's decisions beside the running modulator follow its inputs
.tran 5n {step_at + 1920n} 0 50p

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
let step_at_ns = 1e9 * $&step_at
print step_at_ns > step.txt
wrdata words.txt v(clk50) v(valid) v(w15) v(w14) v(w13) v(w12) v(w11) v(w10) v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2) v(w1) v(w0) v(vrail) v(vdda) v(b0) v(b1) v(b2) v(b3)
.endc
.end
