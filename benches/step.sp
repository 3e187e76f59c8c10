step: window edges into s on the modulator's own timing, every boundary a bit change
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/assist.spice
.include $ROOT/benches/sources.spice

* the phase generator times every window, hold and comparator clock as in core_droop, and the
* comparators decide a 0101 pattern so that paths 0 and 2 hold one bit and paths 1 and 3 the other
xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail=1.8
xbias ibias ib1 ib2 vdda 0 bias
xcode code0 code1 code2 code3 code4 0 static_code code={code}
xphase clk200 ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b
+ clk50 vdda 0 phasegen
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vcm s in2
+ ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b b0 b1 b2 b3 vdda 0 quantizer
xassist b0 b1 b2 b3 w0 w1 w2 w3 w0b w1b w2b w3b vrefp vrefn out1 vdda 0 assist

* in2 100 mV either side of vcm, changing between sampling edges as on the windows deck
vforce force 0 pulse(0.80 1.00 3.45n 100p 100p 4.9n 10n)
rforce force in2 500

* decimator inputs, standard-cell pins and wire
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f

* both integrators as the loop deck builds them
xota1 vcm s out1 ib1 vdda 0 ota
xnet1 out1 mid1 s code0 code1 code2 code3 code4 vdda 0 integrator1_network
xota2 vcm s2 out2 ib2 vdda 0 ota2
xnet2 out1 out2 mid2 s2 code0 code1 code2 code3 code4 vdda 0 integrator2_network

* replica of rf with 0.6 V across it, for the path resistance
vrep_top rep0 0 1.5
vrep_bottom rep7 0 0.9
xrep0 rep0 rep1 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep1 rep1 rep2 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep2 rep2 rep3 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep3 rep3 rep4 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep4 rep4 rep5 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep5 rep5 rep6 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep6 rep6 rep7 0 sky130_fd_pr__res_high_po w=5.73 l=28.0

* bench only: the loop deck's dc paths across c1 and c2, so that the operating point exists
xrdc1 mid1 dc1 0 sky130_fd_pr__res_high_po w=0.35 l=995
vdc1 dc1 s 0
xrdc2 mid2 s2 0 sky130_fd_pr__res_high_po w=0.35 l=497

* the first integrator starts at vcm, as after a reset, and ca empty, as it is on average over a 0101
* pattern; left to the operating point, ca holds the open window's 0.6 V, and that decays through ra over
* 25 ns into out1 and moves s's mean by about 4 mV
.ic v(out1)=0.9 v(s)=0.9
.ic v(xassist.x)=0.9 v(xassist.top)=0.9

.options klu method=gear
.control
set num_threads=1
set filetype=ascii
save v(s) v(vcm) v(out1) v(xquant.far0) v(xquant.far1) v(xquant.far2) v(xquant.far3)
+ v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) v(xassist.x) i(vrep_bottom)
tran 5p 66n 0 10p
let rf_kohm = 0.6e-3 / i(vrep_bottom)[length(time) - 1]
print rf_kohm
wrdata step.txt v(s) v(vcm) v(out1) v(xquant.far0) v(xquant.far1) v(xquant.far2) v(xquant.far3)
+ v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) v(xassist.x)
.endc
.end
