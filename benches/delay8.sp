delay8: comparator delay against overdrive, eight-path phase generator and quantizer with in2 forced
.include $ROOT/benches/sources.spice

xsrc vrail vcm vrefp vrefn ibias clk400 vdda 0 bench_sources8 rail=1.8
xphase clk400 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b
+ clk50 retime0 retime1 vdda 0 phasegen8
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vcm s in2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7
+ d0b d1b d2b d3b d4b d5b d6b d7b b0 b1 b2 b3 b4 b5 b6 b7 vdda 0 quantizer8

* no amplifier takes the bias current here
ribias ibias 0 10k

* s is held near vcm by rin and roff alone, which balance at a 1.80 V rail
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

* in2 about vcm, changed 1.9 ns after each clk400 edge: a settling frame at 100 mV, then two frames
* each at 100, 50 and 25 mV; the sign alternates from slot to slot and from frame to frame,
* so every path flips at every sample and sees both signs of each overdrive
vforce force 0 pwl(
+ 0n 1.000 2.9n 1.000 3n 0.800 5.4n 0.800 5.5n 1.000 7.9n 1.000
+ 8n 0.800 10.4n 0.800 10.5n 1.000 12.9n 1.000 13n 0.800 15.4n 0.800
+ 15.5n 1.000 17.9n 1.000 18n 0.800 20.4n 0.800 20.5n 0.800 22.9n 0.800
+ 23n 1.000 25.4n 1.000 25.5n 0.800 27.9n 0.800 28n 1.000 30.4n 1.000
+ 30.5n 0.800 32.9n 0.800 33n 1.000 35.4n 1.000 35.5n 0.800 37.9n 0.800
+ 38n 1.000 40.4n 1.000 40.5n 1.000 42.9n 1.000 43n 0.800 45.4n 0.800
+ 45.5n 1.000 47.9n 1.000 48n 0.800 50.4n 0.800 50.5n 1.000 52.9n 1.000
+ 53n 0.800 55.4n 0.800 55.5n 1.000 57.9n 1.000 58n 0.800 60.4n 0.800
+ 60.5n 0.850 62.9n 0.850 63n 0.950 65.4n 0.950 65.5n 0.850 67.9n 0.850
+ 68n 0.950 70.4n 0.950 70.5n 0.850 72.9n 0.850 73n 0.950 75.4n 0.950
+ 75.5n 0.850 77.9n 0.850 78n 0.950 80.4n 0.950 80.5n 0.950 82.9n 0.950
+ 83n 0.850 85.4n 0.850 85.5n 0.950 87.9n 0.950 88n 0.850 90.4n 0.850
+ 90.5n 0.950 92.9n 0.950 93n 0.850 95.4n 0.850 95.5n 0.950 97.9n 0.950
+ 98n 0.850 100.4n 0.850 100.5n 0.875 102.9n 0.875 103n 0.925 105.4n 0.925
+ 105.5n 0.875 107.9n 0.875 108n 0.925 110.4n 0.925 110.5n 0.875 112.9n 0.875
+ 113n 0.925 115.4n 0.925 115.5n 0.875 117.9n 0.875 118n 0.925 120.4n 0.925
+ 120.5n 0.925 122.9n 0.925 123n 0.875 125.4n 0.875 125.5n 0.925 127.9n 0.925
+ 128n 0.875 130.4n 0.875 130.5n 0.925 132.9n 0.925 133n 0.875 135.4n 0.875
+ 135.5n 0.925 137.9n 0.925 138n 0.875 140n 0.875)
* in2 is driven through the same 5 Ohm as VCM, so that a clock edge kicks both inputs alike
rforce force in2 5

.options klu method=gear
.tran 10p 140n 0 20p

.control
set num_threads=1
save v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(in2) v(vcm) v(vdda)
run
wrdata delay.txt v(ck0) v(ck1) v(ck2) v(ck3) v(ck4) v(ck5) v(ck6) v(ck7) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(in2) v(vcm) v(vdda)
.endc
.end
