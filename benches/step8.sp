step8: window edges into s on the variant's own timing, every other boundary a bit change
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/cells/quantizer8.spice
.include $ROOT/benches/sources.spice

* the phase generator times every window, hold and comparator clock as in core_droop8, and the
* comparators decide a 00110011 pattern, so that each bit change settles for two windows
xsrc vrail vcm vrefp vrefn ibias clk400 vdda 0 bench_sources8 rail=1.8
xbias ibias ib1 ib2 vdda 0 bias8
xcode code0 code1 code2 code3 code4 0 static_code code={code}
xphase clk400 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b
+ clk50 retime0 retime1 vdda 0 phasegen8
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vcm s in2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7
+ d0b d1b d2b d3b d4b d5b d6b d7b b0 b1 b2 b3 b4 b5 b6 b7 vdda 0 quantizer8
xassist b0 b1 b2 b3 b4 b5 b6 b7 w0 w1 w2 w3 w4 w5 w6 w7 w0b w1b w2b w3b w4b w5b w6b w7b vrefp vrefn out1
+ vdda 0 assist8

* in2 100 mV either side of vcm for two samples each, changing 1.9 ns after a clk400 edge as on the
* windows deck
vforce force 0 pulse(0.80 1.00 2.9n 100p 100p 4.9n 10n)
rforce force in2 500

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

* both integrators as the loop deck builds them
xota1 vcm s out1 ib1 vdda 0 ota8
xnet1 out1 mid1 s code0 code1 code2 code3 code4 vdda 0 integrator1_8_network
xota2 vcm s2 out2 ib2 vdda 0 ota2_8
xnet2 out1 out2 mid2 s2 code0 code1 code2 code3 code4 vdda 0 integrator2_8_network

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
xrdc2 mid2 s2 0 sky130_fd_pr__res_high_po w=0.35 l=248

* the first integrator starts at vcm, as after a reset, and ca empty, as it is on average over a
* 00110011 pattern
.ic v(out1)=0.9 v(s)=0.9
.ic v(xassist.x)=0.9 v(xassist.top)=0.9

.options klu method=gear
.control
set num_threads=1
set filetype=ascii
save v(s) v(vcm) v(out1) v(xquant.far0) v(xquant.far1) v(xquant.far2) v(xquant.far3) v(xquant.far4) v(xquant.far5) v(xquant.far6) v(xquant.far7)
+ v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) v(xquant.rf4_6) v(xquant.rf5_6) v(xquant.rf6_6) v(xquant.rf7_6) v(xassist.x) i(vrep_bottom)
tran 5p 46n 0 10p
let rf_kohm = 0.6e-3 / i(vrep_bottom)[length(time) - 1]
print rf_kohm
wrdata step.txt v(s) v(vcm) v(out1) v(xquant.far0) v(xquant.far1) v(xquant.far2) v(xquant.far3) v(xquant.far4) v(xquant.far5) v(xquant.far6) v(xquant.far7)
+ v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) v(xquant.rf4_6) v(xquant.rf5_6) v(xquant.rf6_6) v(xquant.rf7_6) v(xassist.x)
.endc
.end
