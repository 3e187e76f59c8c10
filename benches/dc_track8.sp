dc_track8: core_droop8 converting a DC rail
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/cells/quantizer8.spice
.include $ROOT/cells/rctune.spice
.include $ROOT/cells/core_droop8.spice
.include $ROOT/benches/sources.spice

.param vrail = 1.8
.param samples = 140
* settling before the first sample row, whole 20 ns frames after the row at 2.25 ns; from vcm
* both integrators enter the range that they keep by 32 ns at every corner and at both rails
.param settle = 62.25n

xsrc vrail vcm vrefp vrefn ibias clk400 vdda 0 bench_sources8 rail={vrail}
xcode code0 code1 code2 code3 code4 0 static_code code={code}
xidle reset charge strobe tuned 0 tuner_idle
xdut vrail clk400 vcm vrefp vrefn ibias b0 b1 b2 b3 b4 b5 b6 b7 retime0 retime1 clk50
+ code0 code1 code2 code3 code4 reset charge strobe tuned cmp cmpb vdda 0 core_droop8

* retiming flops and decimator clock, standard-cell pins and wire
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

.options klu

* the settling, then the samples of 2.5 ns for the sinc-cubed mean
* each row falls 1.25 ns after a clk400 edge, while the sampling path's comparator clock is high
.save v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vrail) v(vdda)
+ i(v.xsrc.vsupply) v(xdut.out1) v(xdut.out2)
.tran 2.5n {settle + samples * 2.5n} {settle}

.control
set num_threads=1
run
rusage time traniter tranpoints rejected loadtime
let pdda = v(vdda) * i(v.xsrc.vsupply)
meas tran pavg avg pdda
let vdda_mw = -1e3 * pavg
print vdda_mw
meas tran out1_min min v(xdut.out1)
meas tran out1_max max v(xdut.out1)
meas tran out2_min min v(xdut.out2)
meas tran out2_max max v(xdut.out2)
let out1_min_v = out1_min
let out1_max_v = out1_max
let out2_min_v = out2_min
let out2_max_v = out2_max
print out1_min_v out1_max_v out2_min_v out2_max_v
linearize v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vrail) v(vdda)
wrdata bits.txt v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vrail) v(vdda)
.endc
.end
