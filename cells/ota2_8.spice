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
xmpd pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2.34 l=1
+ ad={2.34*0.29} as={2.34*0.29} pd={2*(2.34+0.29)} ps={2*(2.34+0.29)}
xmpn vcn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=2.34 l=1
+ ad={2.34*0.29} as={2.34*0.29} pd={2*(2.34+0.29)} ps={2*(2.34+0.29)}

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

* input pair, 120 uA at gm/id 8.8 (gmid_nfet_01v8_lvt, l 1)
* its area sets most of the offset and its gate capacitance on s2 the phase margin: w 12 l 0.5 read
* 4.46 mV sigma over 30 samples with pm2 60.5 degrees at tt, w 24 l 1 2.37 mV with 52.2, and w 18 l 1
* 2.74 mV with 56.7 (offset and loop benches)
xmia folda inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=18 l=1
+ ad={18*0.29} as={18*0.29} pd={2*(18+0.29)} ps={2*(18+0.29)}
xmib foldb inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=18 l=1
+ ad={18*0.29} as={18*0.29} pd={2*(18+0.29)} ps={2*(18+0.29)}

* top sources, 410 uA at gm/id 6.1 (gmid_pfet_01v8, l 1), 2.4 times the pair's gm, so their mismatch
* reaches the input about 2.4 times; l 1 takes their share of the offset from about 2.9 to 1.4 mV, while
* l 2 (w 230) added enough drain capacitance at the fold to take pm2 to 52 degrees at ss
* the width is 1.26 times the diode ratio, which their low drain voltage takes back
xmsa folda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=128 l=1
+ ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}
xmsb foldb pbias vdda vdda sky130_fd_pr__pfet_01v8 w=128 l=1
+ ad={128*0.29} as={128*0.29} pd={2*(128+0.29)} ps={2*(128+0.29)}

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
* l 2 in place of ota2's l 6 takes the mirror pole from near 20 MHz to about 180 MHz (design review R65);
* l 1 (w 48) moved pm2 by less than a degree and took the offset from 2.74 to 3.23 mV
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
