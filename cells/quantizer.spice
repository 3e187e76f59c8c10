* quantizer: four comparator paths and the resistor array
.include comparator.spice
.include fbpath.spice

.subckt quantizer vrail vroff vrefp0 vrefp1 vrefp2 vrefp3 vrefn0 vrefn1 vrefn2 vrefn3 vcm s in2
+ ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b b0 b1 b2 b3 vdda vssa

* comparators
xcmp0 in2 vcm ck0 b0 bb0 vdda vssa comparator
xcmp1 in2 vcm ck1 b1 bb1 vdda vssa comparator
xcmp2 in2 vcm ck2 b2 bb2 vdda vssa comparator
xcmp3 in2 vcm ck3 b3 bb3 vdda vssa comparator

* feedback paths, each on its own reference pins
xfb0 b0 bb0 w0 w0b d0 d0b vrefp0 vrefn0 vcm far0 vdda vssa fbpath
xfb1 b1 bb1 w1 w1b d1 d1b vrefp1 vrefn1 vcm far1 vdda vssa fbpath
xfb2 b2 bb2 w2 w2b d2 d2b vrefp2 vrefn2 vcm far2 vdda vssa fbpath
xfb3 b3 bb3 w3 w3b d3 d3b vrefp3 vrefn3 vcm far3 vdda vssa fbpath

* resistor units, res_high_po w 5.73 l 28.0 is 1.67 kOhm with its heads at tt
* every unit is its own instance so that the array can be placed in common centroid

* rin, 6 units
xrin_0 vrail rin_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_1 rin_1 rin_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_2 rin_2 rin_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_3 rin_3 rin_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_4 rin_4 rin_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_5 rin_5 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* roff, 4 units
xroff_0 vroff roff_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xroff_1 roff_1 roff_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xroff_2 roff_2 roff_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xroff_3 roff_3 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* rf0, 7 units
xrf0_0 far0 rf0_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf0_1 rf0_1 rf0_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf0_2 rf0_2 rf0_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf0_3 rf0_3 rf0_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf0_4 rf0_4 rf0_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf0_5 rf0_5 rf0_6 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf0_6 rf0_6 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* rf1, 7 units
xrf1_0 far1 rf1_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf1_1 rf1_1 rf1_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf1_2 rf1_2 rf1_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf1_3 rf1_3 rf1_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf1_4 rf1_4 rf1_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf1_5 rf1_5 rf1_6 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf1_6 rf1_6 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* rf2, 7 units
xrf2_0 far2 rf2_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf2_1 rf2_1 rf2_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf2_2 rf2_2 rf2_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf2_3 rf2_3 rf2_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf2_4 rf2_4 rf2_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf2_5 rf2_5 rf2_6 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf2_6 rf2_6 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* rf3, 7 units
xrf3_0 far3 rf3_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf3_1 rf3_1 rf3_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf3_2 rf3_2 rf3_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf3_3 rf3_3 rf3_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf3_4 rf3_4 rf3_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf3_5 rf3_5 rf3_6 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf3_6 rf3_6 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

.ends quantizer
