windows8: eight-path phase generator and quantizer into the first integrator, forced bits
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/cells/quantizer8.spice
.include $ROOT/benches/sources.spice

xsrc vrail vcm vrefp vrefn ibias clk400 vdda 0 bench_sources8 rail=1.8
xbias ibias ib1 ib2 vdda 0 bias8
xcode code0 code1 code2 code3 code4 0 static_code code={code}
xint1 s out1 vcm ib1 code0 code1 code2 code3 code4 vdda 0 integrator1_8
xphase clk400 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b
+ clk50 retime0 retime1 vdda 0 phasegen8

* reference pins, each through its own ammeter from the bench's 5 Ohm sources
vip0 vrefp vrefp0 0
vip1 vrefp vrefp1 0
vip2 vrefp vrefp2 0
vip3 vrefp vrefp3 0
vip4 vrefp vrefp4 0
vip5 vrefp vrefp5 0
vip6 vrefp vrefp6 0
vip7 vrefp vrefp7 0
vin0 vrefn vrefn0 0
vin1 vrefn vrefn1 0
vin2 vrefn vrefn2 0
vin3 vrefn vrefn3 0
vin4 vrefn vrefn4 0
vin5 vrefn vrefn5 0
vin6 vrefn vrefn6 0
vin7 vrefn vrefn7 0

* roff takes vrefn outside the ammeters, so that the pin currents carry no dc
xquant vrail vrefn vrefp0 vrefp1 vrefp2 vrefp3 vrefp4 vrefp5 vrefp6 vrefp7 vrefn0 vrefn1 vrefn2 vrefn3 vrefn4 vrefn5 vrefn6 vrefn7 vcm s in2
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7
+ d0b d1b d2b d3b d4b d5b d6b d7b b0 b1 b2 b3 b4 b5 b6 b7 vdda 0 quantizer8

* second integrator input, its r3 to its virtual ground
xr3 out1 vcm 0 sky130_fd_pr__res_high_po w={r3_8_w} l={r3_8_l}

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

* forced bits, in2 held 100 mV above vcm (bit 1) or below it across each sampling edge, changed
* 1.9 ns after each clk400 edge, once the comparator clock has fallen
* frames 01010101 10101010 to settle, then 00000000 11111111 01010101 10101010 and the first bit of
* 00000000, whose window closes the last counted frame, so every boundary sees all four bit pairs
* whatever state the counter starts in
vforce force 0 pwl(
+ 0n 0.80 2.9n 0.80 3n 1.00 5.4n 1.00 5.5n 0.80 7.9n 0.80
+ 8n 1.00 10.4n 1.00 10.5n 0.80 12.9n 0.80 13n 1.00 15.4n 1.00
+ 15.5n 0.80 17.9n 0.80 18n 1.00 20.4n 1.00 20.5n 1.00 22.9n 1.00
+ 23n 0.80 25.4n 0.80 25.5n 1.00 27.9n 1.00 28n 0.80 30.4n 0.80
+ 30.5n 1.00 32.9n 1.00 33n 0.80 35.4n 0.80 35.5n 1.00 37.9n 1.00
+ 38n 0.80 40.4n 0.80 40.5n 0.80 42.9n 0.80 43n 0.80 45.4n 0.80
+ 45.5n 0.80 47.9n 0.80 48n 0.80 50.4n 0.80 50.5n 0.80 52.9n 0.80
+ 53n 0.80 55.4n 0.80 55.5n 0.80 57.9n 0.80 58n 0.80 60.4n 0.80
+ 60.5n 1.00 62.9n 1.00 63n 1.00 65.4n 1.00 65.5n 1.00 67.9n 1.00
+ 68n 1.00 70.4n 1.00 70.5n 1.00 72.9n 1.00 73n 1.00 75.4n 1.00
+ 75.5n 1.00 77.9n 1.00 78n 1.00 80.4n 1.00 80.5n 0.80 82.9n 0.80
+ 83n 1.00 85.4n 1.00 85.5n 0.80 87.9n 0.80 88n 1.00 90.4n 1.00
+ 90.5n 0.80 92.9n 0.80 93n 1.00 95.4n 1.00 95.5n 0.80 97.9n 0.80
+ 98n 1.00 100.4n 1.00 100.5n 1.00 102.9n 1.00 103n 0.80 105.4n 0.80
+ 105.5n 1.00 107.9n 1.00 108n 0.80 110.4n 0.80 110.5n 1.00 112.9n 1.00
+ 113n 0.80 115.4n 0.80 115.5n 1.00 117.9n 1.00 118n 0.80 120.4n 0.80
+ 120.5n 0.80 131n 0.80)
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

* the model bench adds the save and wrdata lines of the reference and hold gates' channel
* currents, whose devices it finds in the netlist by their terminals
.control
set num_threads=1
save i(vip0) i(vip1) i(vip2) i(vip3) i(vip4) i(vip5) i(vip6) i(vip7)
+ i(vin0) i(vin1) i(vin2) i(vin3) i(vin4) i(vin5) i(vin6) i(vin7)
+ v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) v(xquant.rf4_6) v(xquant.rf5_6) v(xquant.rf6_6) v(xquant.rf7_6) v(s) i(vrep_bottom)
+ v(xquant.far0) v(xquant.far1) v(xquant.far2) v(xquant.far3) v(xquant.far4) v(xquant.far5) v(xquant.far6) v(xquant.far7) v(vcm)
run
wrdata windows.txt i(vip0) i(vip1) i(vip2) i(vip3) i(vip4) i(vip5) i(vip6) i(vip7)
+ i(vin0) i(vin1) i(vin2) i(vin3) i(vin4) i(vin5) i(vin6) i(vin7)
+ v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) v(xquant.rf4_6) v(xquant.rf5_6) v(xquant.rf6_6) v(xquant.rf7_6) v(s) i(vrep_bottom)
+ v(xquant.far0) v(xquant.far1) v(xquant.far2) v(xquant.far3) v(xquant.far4) v(xquant.far5) v(xquant.far6) v(xquant.far7) v(vcm)
.endc
.end
