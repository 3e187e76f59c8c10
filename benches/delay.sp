delay: comparator delay against overdrive, phase generator and quantizer with in2 forced
.include $ROOT/benches/sources.spice

xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail=1.8
xphase clk200 ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b
+ clk50 vdda 0 phasegen
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vcm s in2
+ ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b b0 b1 b2 b3 vdda 0 quantizer

* no amplifier takes the bias current here
ribias ibias 0 10k

* s is held near vcm by rin and roff alone, which balance at a 1.80 V rail
* decimator inputs, standard-cell pins and wire
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f

* the first integrator's assistant, the bits' other load, into vcm in place of out1
xassist b0 b1 b2 b3 w0 w1 w2 w3 w0b w1b w2b w3b vrefp vrefn vcm vdda 0 assist

* in2 about vcm, changed between sampling edges: a settling frame at 100 mV, then two frames
* each at 100, 50 and 25 mV; the sign alternates from slot to slot and from frame to frame,
* so every path flips at every sample and sees both signs of each overdrive
* the least overdrive stays clear of the comparators' mismatch offsets, so that every sample flips
vforce force 0 pwl(
+ 0n 1.000 3.45n 1.000 3.55n 0.800 8.45n 0.800 8.55n 1.000 13.45n 1.000
+ 13.55n 0.800 18.45n 0.800 18.55n 0.800 23.45n 0.800 23.55n 1.000 28.45n 1.000
+ 28.55n 0.800 33.45n 0.800 33.55n 1.000 38.45n 1.000 38.55n 1.000 43.45n 1.000
+ 43.55n 0.800 48.45n 0.800 48.55n 1.000 53.45n 1.000 53.55n 0.800 58.45n 0.800
+ 58.55n 0.850 63.45n 0.850 63.55n 0.950 68.45n 0.950 68.55n 0.850 73.45n 0.850
+ 73.55n 0.950 78.45n 0.950 78.55n 0.950 83.45n 0.950 83.55n 0.850 88.45n 0.850
+ 88.55n 0.950 93.45n 0.950 93.55n 0.850 98.45n 0.850 98.55n 0.875 103.45n 0.875
+ 103.55n 0.925 108.45n 0.925 108.55n 0.875 113.45n 0.875 113.55n 0.925 118.45n 0.925
+ 118.55n 0.925 123.45n 0.925 123.55n 0.875 128.45n 0.875 128.55n 0.925 133.45n 0.925
+ 133.55n 0.875 138.45n 0.875 138.55n 0.875)
* in2 is driven through the same 5 Ohm as VCM, so that a clock edge kicks both inputs alike and
* the overdrive of the law is the one at the comparator's inputs; through 500 Ohm each clock's kick
* on in2 puts the threshold 13 to 25 mV above VCM from ss to ff, where the 25 mV samples would lie
* beside it and the law would read them as slow regeneration.  The loop's own threshold on out2,
* kick and all, is the agreement bench's to read
rforce force in2 5

.options klu method=gear
* steps up to 20 ps move the fitted delays by about 1 ps and take 40 % less time than 10 ps
.tran 10p 140n 0 20p

.control
set num_threads=1
save v(ck0) v(ck1) v(ck2) v(ck3) v(b0) v(b1) v(b2) v(b3) v(in2) v(vcm) v(vdda)
run
wrdata delay.txt v(ck0) v(ck1) v(ck2) v(ck3) v(b0) v(b1) v(b2) v(b3) v(in2) v(vcm) v(vdda)
.endc
.end
