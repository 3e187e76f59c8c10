tune_modulator: the rc tuner powered up beside the running modulator, on the bench's references and clk50
.include $HEADER
.include $ROOT/cells/ota.spice
.include $ROOT/cells/ota2.spice
.include $ROOT/cells/bias.spice
.include $ROOT/cells/phasegen.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/core_droop.spice
.include $ROOT/cells/rctune.spice
.include $ROOT/benches/sources.spice

xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail=1.8 vref_ohm=5
xdut vrail clk200 vcm vrefp vrefn ibias b0 b1 b2 b3 clk50 vdda 0 core_droop
xtune vrefp vrefn reset charge strobe tuned code0 code1 code2 code3 code4 cmp cmpb vdda 0 rctune

* decimator and tuner logic pins, and wire
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f
ccmp cmp 0 2f
ccmpb cmpb 0 2f

* integrators start at vcm, as after a reset
.ic v(xdut.out1)=0.9 v(xdut.out2)=0.9 v(xdut.s)=0.9

* released after the references and the phase generator have settled, as in the droop bench
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})

* tuner logic in verilator, one vector each way, bridges with real delays
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model tuner d_cosim simulation="$ROOT/build/rctune_cosim.so" delay=10p
ain [clk50 rst_n cmp cmpb] [dclk drst dcmp dcmpb] tobit
alogic [dclk drst dcmp dcmpb] [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset] tuner
aout [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset]
+ [tuned code4 code3 code2 code1 code0 strobe charge reset] tolevel

* steps of at most 50 ps, because with a 5 ns step and reltol 3e-3 the solver crossed the
* comparator's clock edge and its decision in one 0.3 ns step and the decision no longer followed the inputs
.options klu xtrtol=7

.save v(clk50) v(rst_n) v(tuned) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(cmp) v(cmpb) v(xtune.rep) v(xtune.tap) v(xtune.stb3)
.tran 5n 440n 0 50p

.control
set num_threads=1
run
rusage time traniter tranpoints rejected
meas tran release_at when v(rst_n)=0.9 rise=1
meas tran tuned_at when v(tuned)=0.9 rise=1
* replica less tap as each comparison starts, 1 to 5 from bit 4
let excess = v(xtune.rep) - v(xtune.tap)
meas tran margin1 find excess when v(xtune.stb3)=0.9 rise=1
meas tran margin2 find excess when v(xtune.stb3)=0.9 rise=2
meas tran margin3 find excess when v(xtune.stb3)=0.9 rise=3
meas tran margin4 find excess when v(xtune.stb3)=0.9 rise=4
meas tran margin5 find excess when v(xtune.stb3)=0.9 rise=5
let last = length(time) - 1
let code = (v(code0)[last] gt 0.9) + 2 * (v(code1)[last] gt 0.9) + 4 * (v(code2)[last] gt 0.9) + 8 * (v(code3)[last] gt 0.9) + 16 * (v(code4)[last] gt 0.9)
let tuned_ns = 1e9 * (tuned_at - release_at)
print code tuned_ns
.endc
.end
