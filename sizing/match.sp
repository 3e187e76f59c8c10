* window charge matching of the phase generator and feedback paths, body deck completed by sizing/match.py

.include ../../cells/phasegen.spice
.include ../../cells/fbpath.spice
.include ../../benches/sources.spice

xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail=1.8

* every path takes the same bit, from the deck's own levels
vq q 0 {qlevel}
vqb qb 0 {vdd-qlevel}

* rf is an ideal resistor into an ideal summing node, so that only the timing devices mismatch
vsum sum 0 0.9

.subckt match_path win winb dmp dmpb vrefp vrefn vcm q qb sum vdda vssa
xfb q qb win winb dmp dmpb vrefp vrefn vcm far vdda vssa fbpath
* far-end wire, as extracted, and the half-impedance rf
cfar far vssa 30f
rf far tap 11.6k
vtap tap sum 0
.ends
