* ota2: ota1's folded cascode with a small input pair, to keep capacitance off s2
* every current is a ratio of the 20 uA that ib takes, 0.58 mA in all
.subckt ota2 inp inn out ib vdda vssa

* reference diode and half-current copies, l 2 against flicker
xmnr ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=11.4 l=2
+ ad={11.4*0.29} as={11.4*0.29} pd={2*(11.4+0.29)} ps={2*(11.4+0.29)}
xmnp pbias ib vssa vssa sky130_fd_pr__nfet_01v8 w=5.7 l=2
+ ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}
xmnc vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=5.7 l=2
+ ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}

* top source bias
xmpd pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=1
+ ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)}
xmpn vcn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=7 l=1
+ ad={7*0.29} as={7*0.29} pd={2*(7+0.29)} ps={2*(7+0.29)}

* nfet cascode bias
* the replica diode stands on 0.3 V of res_high_po, which the sinks get as drain voltage
xmncd vcn vcn ncr vssa sky130_fd_pr__nfet_01v8 w=2.8 l=0.5
+ ad={2.8*0.29} as={2.8*0.29} pd={2*(2.8+0.29)} ps={2*(2.8+0.29)}
xrcn ncr vssa vssa sky130_fd_pr__res_high_po w=1 l=92

* pfet cascode bias, 0.25 V across the top sources in the same way
xrcp vdda pcr vssa sky130_fd_pr__res_high_po w=1 l=74
xmpcd pcr vcp vcp vdda sky130_fd_pr__pfet_01v8 w=10.3 l=0.5
+ ad={10.3*0.29} as={10.3*0.29} pd={2*(10.3+0.29)} ps={2*(10.3+0.29)}

* tail, 310 uA at gm/id 11.7 (gmid_nfet_01v8, l 2, vds 0.4)
xmt tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=183 l=2
+ ad={183*0.29} as={183*0.29} pd={2*(183+0.29)} ps={2*(183+0.29)}

* input pair, w 36 for 2.0 mV of offset sigma (offset bench, 30 samples) with 0.4 of ota1's gate on s2,
* gm/id 14 at 155 uA (gmid_nfet_01v8_lvt, l 0.5)
xmia folda inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5
+ ad={36*0.29} as={36*0.29} pd={2*(36+0.29)} ps={2*(36+0.29)}
xmib foldb inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5
+ ad={36*0.29} as={36*0.29} pd={2*(36+0.29)} ps={2*(36+0.29)}

* top sources, 265 uA at gm/id 9.4 (gmid_pfet_01v8, l 1, vds 0.4), area for 0.6 mV of pair offset
xmsa folda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=221 l=1
+ ad={221*0.29} as={221*0.29} pd={2*(221+0.29)} ps={2*(221+0.29)}
xmsb foldb pbias vdda vdda sky130_fd_pr__pfet_01v8 w=221 l=1
+ ad={221*0.29} as={221*0.29} pd={2*(221+0.29)} ps={2*(221+0.29)}

* pfet cascodes, 108 uA at gm/id 13 (gmid_pfet_01v8, l 0.5), wide for the top of the swing
xmpca mirror vcp folda vdda sky130_fd_pr__pfet_01v8 w=108 l=0.5
+ ad={108*0.29} as={108*0.29} pd={2*(108+0.29)} ps={2*(108+0.29)}
xmpcb out vcp foldb vdda sky130_fd_pr__pfet_01v8 w=108 l=0.5
+ ad={108*0.29} as={108*0.29} pd={2*(108+0.29)} ps={2*(108+0.29)}

* nfet cascodes, 108 uA at gm/id 14 (gmid_nfet_01v8, l 0.5)
xmnca mirror vcn sinka vssa sky130_fd_pr__nfet_01v8 w=29 l=0.5
+ ad={29*0.29} as={29*0.29} pd={2*(29+0.29)} ps={2*(29+0.29)}
xmncb out vcn sinkb vssa sky130_fd_pr__nfet_01v8 w=29 l=0.5
+ ad={29*0.29} as={29*0.29} pd={2*(29+0.29)} ps={2*(29+0.29)}

* mirror sinks, 108 uA at gm/id 8 (gmid_nfet_01v8, between l 4 and l 8)
* l 6 keeps their flicker low and puts the mirror pole near 20 MHz, well below the loop crossover,
* but near enough that the mirror still cancels common-mode bias noise across the band
xmsna sinka mirror vssa vssa sky130_fd_pr__nfet_01v8 w=96 l=6
+ ad={96*0.29} as={96*0.29} pd={2*(96+0.29)} ps={2*(96+0.29)}
xmsnb sinkb mirror vssa vssa sky130_fd_pr__nfet_01v8 w=96 l=6
+ ad={96*0.29} as={96*0.29} pd={2*(96+0.29)} ps={2*(96+0.29)}

* wire estimates
cw_folda folda vssa 5f
cw_foldb foldb vssa 5f
cw_mirror mirror vssa 5f
cw_tail tail vssa 5f
.ends ota2
