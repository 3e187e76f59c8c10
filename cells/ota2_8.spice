* ota2_8: ota2's folded cascode for the variant's second integrator, its internal poles about twice ota2's
* every current is a ratio of the 20 uA that ib takes, 0.86 mA in all
.subckt ota2_8 inp inn out ib vdda vssa

* reference diode and half-current copies, l 2 against flicker
xmnr ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=11.4 l=2
+ ad={11.4*0.29} as={11.4*0.29} pd={2*(11.4+0.29)} ps={2*(11.4+0.29)}
xmnp pbias ib vssa vssa sky130_fd_pr__nfet_01v8 w=5.7 l=2
+ ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}
xmnc vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=5.7 l=2
+ ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}

* top source bias, at the top sources' own length and current density
xmpd pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.5
+ ad={1.6*0.29} as={1.6*0.29} pd={2*(1.6+0.29)} ps={2*(1.6+0.29)}
xmpn vcn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=1.6 l=0.5
+ ad={1.6*0.29} as={1.6*0.29} pd={2*(1.6+0.29)} ps={2*(1.6+0.29)}

* nfet cascode bias on 0.34 V of res_high_po, as in ota8
xmncd vcn vcn ncr vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xrcn ncr vssa vssa sky130_fd_pr__res_high_po w=1 l=105

* pfet cascode bias, 0.4 V across the top sources, as in ota8
xrcp vdda pcr vssa sky130_fd_pr__res_high_po w=1 l=120
xmpcd pcr vcp vcp vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.5
+ ad={2.8*0.29} as={2.8*0.29} pd={2*(2.8+0.29)} ps={2*(2.8+0.29)}

* tail, 240 uA at gm/id 11.7 (gmid_nfet_01v8, l 2, vds 0.4)
xmt tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=142 l=2
+ ad={142*0.29} as={142*0.29} pd={2*(142+0.29)} ps={2*(142+0.29)}

* input pair, 120 uA (gmid_nfet_01v8_lvt, l 0.5, gm/id 10 at this density)
* small, because its gate capacitance on s2 and its gm together set the loop's crossover against the
* amplifier's own poles: w 24 read pm2 54.7 degrees at ss, w 16 57.8 and w 12 61.6 (loop bench)
xmia folda inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5
+ ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}
xmib foldb inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5
+ ad={12*0.29} as={12*0.29} pd={2*(12+0.29)} ps={2*(12+0.29)}

* top sources, 410 uA at gm/id 7.4 (gmid_pfet_01v8, l 0.5), short for less capacitance at the fold,
* since this amplifier's noise is divided by the first integrator's gain; the width is 1.35 times the
* diode ratio, which their low drain voltage takes back
xmsa folda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=97 l=0.5
+ ad={97*0.29} as={97*0.29} pd={2*(97+0.29)} ps={2*(97+0.29)}
xmsb foldb pbias vdda vdda sky130_fd_pr__pfet_01v8 w=97 l=0.5
+ ad={97*0.29} as={97*0.29} pd={2*(97+0.29)} ps={2*(97+0.29)}

* pfet cascodes, 290 uA at gm/id 9 (gmid_pfet_01v8, l 0.5), for a fold pole well above the crossover
xmpca mirror vcp folda vdda sky130_fd_pr__pfet_01v8 w=97 l=0.5
+ ad={97*0.29} as={97*0.29} pd={2*(97+0.29)} ps={2*(97+0.29)}
xmpcb out vcp foldb vdda sky130_fd_pr__pfet_01v8 w=97 l=0.5
+ ad={97*0.29} as={97*0.29} pd={2*(97+0.29)} ps={2*(97+0.29)}

* nfet cascodes, 290 uA at gm/id 12 (gmid_nfet_01v8, l 0.5)
xmnca mirror vcn sinka vssa sky130_fd_pr__nfet_01v8 w=51 l=0.5
+ ad={51*0.29} as={51*0.29} pd={2*(51+0.29)} ps={2*(51+0.29)}
xmncb out vcn sinkb vssa sky130_fd_pr__nfet_01v8 w=51 l=0.5
+ ad={51*0.29} as={51*0.29} pd={2*(51+0.29)} ps={2*(51+0.29)}

* mirror sinks, 290 uA at gm/id 8.7 (gmid_nfet_01v8, l 2)
* l 2 in place of ota2's l 6 takes the mirror pole from near 20 MHz to about 180 MHz (design review R65)
xmsna sinka mirror vssa vssa sky130_fd_pr__nfet_01v8 w=95 l=2
+ ad={95*0.29} as={95*0.29} pd={2*(95+0.29)} ps={2*(95+0.29)}
xmsnb sinkb mirror vssa vssa sky130_fd_pr__nfet_01v8 w=95 l=2
+ ad={95*0.29} as={95*0.29} pd={2*(95+0.29)} ps={2*(95+0.29)}

* wire estimates, the mirror net twice ota2's for the wider sinks
cw_folda folda vssa 5f
cw_foldb foldb vssa 5f
cw_mirror mirror vssa 10f
cw_tail tail vssa 5f
cw_sinka sinka vssa 5f
cw_sinkb sinkb vssa 5f
cw_pbias pbias vssa 5f
cw_vcp vcp vssa 5f
cw_vcn vcn vssa 5f
.ends ota2_8
