tone8: core_droop8 converting a 200 mV-peak sine about 1.80 V, one cycle a record
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/cells/quantizer8.spice
.include $ROOT/cells/rctune.spice
.include $ROOT/cells/core_droop8.spice
.include $ROOT/benches/sources.spice

* record length in samples, and the tone's phase in degrees 1.75 ns ahead of the record's first row
.param tone_samples = 2048
.param tone_phase = 0
* settling before the first row, two frames more than dc_track8's 62.25 ns since the tone swings
.param settle = 102.25n
.param tone_hz = {400e6 / tone_samples}
.csparam tone_samples = {tone_samples}
.csparam tone_phase = {tone_phase}
.csparam tone_hz = {tone_hz}

* bench_sources8 drives a dc rail only, so its rail pin is left open and the sine drives vrail
* through the same 1 ohm
xsrc rail_open vcm vrefp vrefn ibias clk400 vdda 0 bench_sources8 rail=1.80
vtone tone 0 sin(1.80 0.2 {tone_hz} 0 0 {tone_phase - 360 * tone_hz * (settle - 1.75n)})
rtone tone vrail 1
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

* the settling, then the record, each row 1.25 ns after a clk400 edge as in dc_track8, while the
* sampling path's comparator clock is high
.save v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vrail) v(vdda) v(xdut.s) v(vcm)
.tran 2.5n {settle + tone_samples * 2.5n} {settle}

.control
set num_threads=1
run
rusage time traniter tranpoints rejected loadtime
let record_samples = $&tone_samples
let tone_frequency_hz = $&tone_hz
let tone_phase_deg = $&tone_phase
print record_samples > tone.txt
print tone_frequency_hz >> tone.txt
print tone_phase_deg >> tone.txt
* s at every time point, for its excursion at the window edges
wrdata s.txt v(xdut.s) v(vcm)
linearize v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vrail) v(vdda)
wrdata bits.txt v(xdut.ck0) v(xdut.ck1) v(xdut.ck2) v(xdut.ck3) v(xdut.ck4) v(xdut.ck5) v(xdut.ck6) v(xdut.ck7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(vrail) v(vdda)
.endc
.end
