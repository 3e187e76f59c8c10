* quantizer8: eight comparator paths and the resistor array of the eight-path variant
.include comparator.spice
.include fbpath.spice

.subckt quantizer8 vrail vroff vrefp0 vrefp1 vrefp2 vrefp3 vrefp4 vrefp5 vrefp6 vrefp7
+ vrefn0 vrefn1 vrefn2 vrefn3 vrefn4 vrefn5 vrefn6 vrefn7 vcm s in2
+ ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7
+ d0b d1b d2b d3b d4b d5b d6b d7b b0 b1 b2 b3 b4 b5 b6 b7 vdda vssa

* comparators, today's cell
xcmp0 in2 vcm ck0 b0 bb0 vdda vssa comparator
xcmp1 in2 vcm ck1 b1 bb1 vdda vssa comparator
xcmp2 in2 vcm ck2 b2 bb2 vdda vssa comparator
xcmp3 in2 vcm ck3 b3 bb3 vdda vssa comparator
xcmp4 in2 vcm ck4 b4 bb4 vdda vssa comparator
xcmp5 in2 vcm ck5 b5 bb5 vdda vssa comparator
xcmp6 in2 vcm ck6 b6 bb6 vdda vssa comparator
xcmp7 in2 vcm ck7 b7 bb7 vdda vssa comparator

* feedback paths, each on its own reference pins
xfb0 b0 bb0 w0 w0b d0 d0b vrefp0 vrefn0 vcm far0 vdda vssa fbpath
xfb1 b1 bb1 w1 w1b d1 d1b vrefp1 vrefn1 vcm far1 vdda vssa fbpath
xfb2 b2 bb2 w2 w2b d2 d2b vrefp2 vrefn2 vcm far2 vdda vssa fbpath
xfb3 b3 bb3 w3 w3b d3 d3b vrefp3 vrefn3 vcm far3 vdda vssa fbpath
xfb4 b4 bb4 w4 w4b d4 d4b vrefp4 vrefn4 vcm far4 vdda vssa fbpath
xfb5 b5 bb5 w5 w5b d5 d5b vrefp5 vrefn5 vcm far5 vdda vssa fbpath
xfb6 b6 bb6 w6 w6b d6 d6b vrefp6 vrefn6 vcm far6 vdda vssa fbpath
xfb7 b7 bb7 w7 w7b d7 d7b vrefp7 vrefn7 vcm far7 vdda vssa fbpath

* resistor units, res_high_po w 5.73 l 28.0 as in the four-path array, 1.67 kOhm with its heads at tt
* every unit is its own instance, for a common-centroid placement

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

* rf4, 7 units
xrf4_0 far4 rf4_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf4_1 rf4_1 rf4_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf4_2 rf4_2 rf4_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf4_3 rf4_3 rf4_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf4_4 rf4_4 rf4_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf4_5 rf4_5 rf4_6 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf4_6 rf4_6 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* rf5, 7 units
xrf5_0 far5 rf5_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf5_1 rf5_1 rf5_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf5_2 rf5_2 rf5_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf5_3 rf5_3 rf5_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf5_4 rf5_4 rf5_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf5_5 rf5_5 rf5_6 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf5_6 rf5_6 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* rf6, 7 units
xrf6_0 far6 rf6_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf6_1 rf6_1 rf6_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf6_2 rf6_2 rf6_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf6_3 rf6_3 rf6_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf6_4 rf6_4 rf6_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf6_5 rf6_5 rf6_6 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf6_6 rf6_6 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

* rf7, 7 units
xrf7_0 far7 rf7_1 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf7_1 rf7_1 rf7_2 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf7_2 rf7_2 rf7_3 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf7_3 rf7_3 rf7_4 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf7_4 rf7_4 rf7_5 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf7_5 rf7_5 rf7_6 vssa sky130_fd_pr__res_high_po w=5.73 l=28.0
xrf7_6 rf7_6 s vssa sky130_fd_pr__res_high_po w=5.73 l=28.0

.ends quantizer8
