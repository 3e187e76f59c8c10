windows: phase generator and quantizer into the first integrator, forced bits
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/benches/sources.spice

xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail=1.8
xbias ibias ib1 ib2 vdda 0 bias
xint1 s out1 vcm ib1 vdda 0 integrator1
xphase clk200 ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b
+ clk50 vdda 0 phasegen
xquant vrail vrefp vrefn vcm s in2 ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b
+ d0 d1 d2 d3 d0b d1b d2b d3b b0 b1 b2 b3 vdda 0 quantizer

* second integrator input, r3 to its virtual ground
xr3 out1 vcm 0 sky130_fd_pr__res_high_po w=0.35 l=99.5

* decimator inputs, standard-cell pins and wire
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f

* forced bits, in2 held 50 mV above vcm (bit 1) or below it across each sampling edge
* frames 0101 1010 to settle, then 0000 1111 0101 1010 0000 1111, so every boundary sees all four pairs
* whatever state the counter starts in
vforce force 0 pwl(
+ 0n 0.85 3.45n 0.85 3.55n 0.95 8.45n 0.95 8.55n 0.85 13.45n 0.85
+ 13.55n 0.95 18.45n 0.95 18.55n 0.95 23.45n 0.95 23.55n 0.85 28.45n 0.85
+ 28.55n 0.95 33.45n 0.95 33.55n 0.85 38.45n 0.85 38.55n 0.85 43.45n 0.85
+ 43.55n 0.85 48.45n 0.85 48.55n 0.85 53.45n 0.85 53.55n 0.85 58.45n 0.85
+ 58.55n 0.95 63.45n 0.95 63.55n 0.95 68.45n 0.95 68.55n 0.95 73.45n 0.95
+ 73.55n 0.95 78.45n 0.95 78.55n 0.85 83.45n 0.85 83.55n 0.95 88.45n 0.95
+ 88.55n 0.85 93.45n 0.85 93.55n 0.95 98.45n 0.95 98.55n 0.95 103.45n 0.95
+ 103.55n 0.85 108.45n 0.85 108.55n 0.95 113.45n 0.95 113.55n 0.85 118.45n 0.85
+ 118.55n 0.85 123.45n 0.85 123.55n 0.85 128.45n 0.85 128.55n 0.85 133.45n 0.85
+ 133.55n 0.85 138.45n 0.85 138.55n 0.95 143.45n 0.95 143.55n 0.95 148.45n 0.95
+ 148.55n 0.95 153.45n 0.95 153.55n 0.95)
rforce force in2 2k

* replica of rf with 0.6 V across it, for the unit current
vrep_top rep0 0 1.5
vrep_bottom rep7 0 0.9
xrep0 rep0 rep1 0 sky130_fd_pr__res_high_po w=1.41 l=13.25
xrep1 rep1 rep2 0 sky130_fd_pr__res_high_po w=1.41 l=13.25
xrep2 rep2 rep3 0 sky130_fd_pr__res_high_po w=1.41 l=13.25
xrep3 rep3 rep4 0 sky130_fd_pr__res_high_po w=1.41 l=13.25
xrep4 rep4 rep5 0 sky130_fd_pr__res_high_po w=1.41 l=13.25
xrep5 rep5 rep6 0 sky130_fd_pr__res_high_po w=1.41 l=13.25
xrep6 rep6 rep7 0 sky130_fd_pr__res_high_po w=1.41 l=13.25

.tran 10p 166n

.control
set num_threads=1
save v(s) v(in2) v(out1) v(xquant.rf0_6) v(xquant.rf1_6) v(xquant.rf2_6) v(xquant.rf3_6) i(vrep_bottom)
run
let iref = i(vrep_bottom)
let gunit = 7 * iref / 0.6
let i0 = (v(xquant.rf0_6) - v(s)) * gunit
let i1 = (v(xquant.rf1_6) - v(s)) * gunit
let i2 = (v(xquant.rf2_6) - v(s)) * gunit
let i3 = (v(xquant.rf3_6) - v(s)) * gunit
meas tran out1_max max v(out1) from=40n to=161n
meas tran out1_min min v(out1) from=40n to=161n
meas tran s_max max v(s) from=40n to=161n
meas tran s_min min v(s) from=40n to=161n
let s_above_mv = 1e3 * (s_max - 0.9)
let s_below_mv = 1e3 * (0.9 - s_min)
print s_above_mv s_below_mv
wrdata windows.txt i0 i1 i2 i3 iref
.endc
.end
