dc_track: core_droop converting a DC rail
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/rctune.spice
.include $ROOT/cells/core_droop.spice
.include $ROOT/benches/sources.spice

* reference source impedance and transient tolerance, both set by the project runs
.param vref_ohm = 5
.param tolerance = 1e-3
* samples after the settling, 200 for the agreement bench's word figure, fewer for a bare rail estimate
.param samples = 200
* settling before the first sample row, whole 20 ns frames after the row at 3.5 ns, the same in
* tone.sp; from vcm the bits reach their repeating pattern within about 110 ns at every corner
.param settle = 123.5n
.csparam tolerance = {tolerance}

xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail={vrail} vref_ohm={vref_ohm}
xcode code0 code1 code2 code3 code4 0 static_code code={code}
xidle reset charge strobe tuned 0 tuner_idle
xdut vrail clk200 vcm vrefp vrefn ibias b0 b1 b2 b3 clk50 code0 code1 code2 code3 code4
+ reset charge strobe tuned cmp cmpb vdda 0 core_droop

* decimator inputs, standard-cell pins and wire
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f
ccmp cmp 0 2f
ccmpb cmpb 0 2f

* integrators start at vcm, as after a reset, so the loop does not start from a railed state
.ic v(xdut.out1)=0.9 v(xdut.out2)=0.9 v(xdut.s)=0.9

.options klu

* the settling, then the samples of 5 ns for the sinc-cubed mean
* each row falls 2.5 ns after a clk200 edge, while the sampling path's comparator clock is high
.save v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
+ i(v.xsrc.vsupply) v(xdut.out1) v(xdut.out2) v(xdut.s) v(vcm)
.tran 5n {settle + samples * 5n} {settle}

.control
set num_threads=1
* at reltol 3e-3 the solver stepped across the strongarms' regeneration and a fifth of the
* decisions no longer followed out2, so the loop runs at the default of 1e-3
option reltol = $&tolerance
echo reltol $&tolerance
run
rusage time traniter tranpoints rejected loadtime
let pdda = v(vdda) * i(v.xsrc.vsupply)
meas tran pavg avg pdda
let vdda_mw = -1e3 * pavg
print vdda_mw
* integrator output swing over the weighted stretch
meas tran out1_min min v(xdut.out1)
meas tran out1_max max v(xdut.out1)
meas tran out2_min min v(xdut.out2)
meas tran out2_max max v(xdut.out2)
let out1_min_v = out1_min
let out1_max_v = out1_max
let out2_min_v = out2_min
let out2_max_v = out2_max
print out1_min_v out1_max_v out2_min_v out2_max_v
* s and vcm at the transient's own points, for s's mean about vcm
wrdata s.txt v(xdut.s) v(vcm)
linearize v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
wrdata bits.txt v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(b0) v(b1) v(b2) v(b3) v(vrail) v(vdda)
.endc
.end
