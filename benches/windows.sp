windows: phase generator and quantizer into the first integrator, forced bits
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/benches/sources.spice

xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail=1.8
xbias ibias ib1 ib2 vdda 0 bias
xcode code0 code1 code2 code3 code4 0 static_code code={code}
xint1 s out1 vcm ib1 code0 code1 code2 code3 code4 vdda 0 integrator1
xphase clk200 ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b
+ clk50 vdda 0 phasegen

* reference pins, each through its own ammeter from the bench's 5 Ohm sources
vip0 vrefp vrefp0 0
vip1 vrefp vrefp1 0
vip2 vrefp vrefp2 0
vip3 vrefp vrefp3 0
vin0 vrefn vrefn0 0
vin1 vrefn vrefn1 0
vin2 vrefn vrefn2 0
vin3 vrefn vrefn3 0

* roff takes vrefn outside the ammeters, so that the pin currents carry no dc
xquant vrail vrefn vrefp0 vrefp1 vrefp2 vrefp3 vrefn0 vrefn1 vrefn2 vrefn3 vcm s in2
+ ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b b0 b1 b2 b3 vdda 0 quantizer

* assistant on the quantizer's bits, its references outside the ammeters as roff's
xassist b0 b1 b2 b3 w0 w1 w2 w3 w0b w1b w2b w3b vrefp vrefn out1 vdda 0 assist

* second integrator input, its r3 to its virtual ground
xr3 out1 vcm 0 sky130_fd_pr__res_high_po w={r3_w} l={r3_l}

* decimator inputs, standard-cell pins and wire
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f

* forced bits, in2 held 100 mV above vcm (bit 1) or below it across each sampling edge
* frames 0101 1010 to settle, then 0000 1111 0101 1010 and the first bit of 0000, whose window
* closes the last counted frame, so every boundary sees all four pairs whatever state the counter starts in
vforce force 0 pwl(
+ 0n 0.80 3.45n 0.80 3.55n 1.00 8.45n 1.00 8.55n 0.80 13.45n 0.80
+ 13.55n 1.00 18.45n 1.00 18.55n 1.00 23.45n 1.00 23.55n 0.80 28.45n 0.80
+ 28.55n 1.00 33.45n 1.00 33.55n 0.80 38.45n 0.80 38.55n 0.80 43.45n 0.80
+ 43.55n 0.80 48.45n 0.80 48.55n 0.80 53.45n 0.80 53.55n 0.80 58.45n 0.80
+ 58.55n 1.00 63.45n 1.00 63.55n 1.00 68.45n 1.00 68.55n 1.00 73.45n 1.00
+ 73.55n 1.00 78.45n 1.00 78.55n 0.80 83.45n 0.80 83.55n 1.00 88.45n 1.00
+ 88.55n 0.80 93.45n 0.80 93.55n 1.00 98.45n 1.00 98.55n 1.00 103.45n 1.00
+ 103.55n 0.80 108.45n 0.80 108.55n 1.00 113.45n 1.00 113.55n 0.80 118.45n 0.80
+ 118.55n 0.80 131n 0.80)
rforce force in2 500

* replica of rf with 0.6 V across it, for the unit current
vrep_top rep0 0 1.5
vrep_bottom rep7 0 0.9
xrep0 rep0 rep1 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep1 rep1 rep2 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep2 rep2 rep3 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep3 rep3 rep4 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep4 rep4 rep5 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep5 rep5 rep6 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrep6 rep6 rep7 0 sky130_fd_pr__res_high_po w=5.73 l=28.0

* the first integrator starts at vcm, as after a reset, so that its output stays in range under the forced bits
.ic v(out1)=0.9 v(s)=0.9

* gear integration, the trapezoidal rule rings on the ammeter currents after each gate edge
.options klu method=gear
.tran 10p 131n

* the windows bench adds the save and wrdata lines of the reference and hold gates' channel
* currents, whose devices it finds in the netlist by their terminals
.control
set num_threads=1
save i(vip0) i(vip1) i(vip2) i(vip3) i(vin0) i(vin1) i(vin2) i(vin3)
+ v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) v(s) i(vrep_bottom)
+ v(xquant.far0) v(xquant.far1) v(xquant.far2) v(xquant.far3) v(vcm)
run
wrdata windows.txt i(vip0) i(vip1) i(vip2) i(vip3) i(vin0) i(vin1) i(vin2) i(vin3)
+ v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) v(s) i(vrep_bottom)
+ v(xquant.far0) v(xquant.far1) v(xquant.far2) v(xquant.far3) v(vcm)
.endc
.end
