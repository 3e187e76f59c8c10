* single-stage folded cascode with an nfet_01v8_lvt input pair
* every current is a ratio of the 20 uA that ib takes, 1.45 mA in all
.subckt ota inp inn out ib vdda vssa

* reference diode and half-current copies, l 2 against flicker
xmnr ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=11.4 l=2
+ ad={11.4*0.29} as={11.4*0.29} pd={2*(11.4+0.29)} ps={2*(11.4+0.29)}
xmnp pbias ib vssa vssa sky130_fd_pr__nfet_01v8 w=5.7 l=2
+ ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}
xmnc vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=5.7 l=2
+ ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}

* top source bias, narrow because the sources take 700 uA from it at only 0.25 V,
* so their current sits about a quarter below the ratio of widths
xmpd pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=3.2 l=1
+ ad={3.2*0.29} as={3.2*0.29} pd={2*(3.2+0.29)} ps={2*(3.2+0.29)}
xmpn vcn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=3.2 l=1
+ ad={3.2*0.29} as={3.2*0.29} pd={2*(3.2+0.29)} ps={2*(3.2+0.29)}

* nfet cascode bias
* the replica diode stands on 0.3 V of res_high_po, which the sinks get as drain voltage
xmncd vcn vcn ncr vssa sky130_fd_pr__nfet_01v8 w=2.8 l=0.5
+ ad={2.8*0.29} as={2.8*0.29} pd={2*(2.8+0.29)} ps={2*(2.8+0.29)}
xrcn ncr vssa vssa sky130_fd_pr__res_high_po w=1 l=92

* pfet cascode bias, 0.25 V across the top sources in the same way (0.28 V at ss), which
* leaves the output 48 dB of gain at 1.3 V at ss
xrcp vdda pcr vssa sky130_fd_pr__res_high_po w=1 l=85
xmpcd pcr vcp vcp vdda sky130_fd_pr__pfet_01v8 w=10.3 l=0.5
+ ad={10.3*0.29} as={10.3*0.29} pd={2*(10.3+0.29)} ps={2*(10.3+0.29)}

* tail, 1.24 mA at gm/id 11.7 (gmid_nfet_01v8, l 2, vds 0.4)
xmt tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=732 l=2
+ ad={732*0.29} as={732*0.29} pd={2*(732+0.29)} ps={2*(732+0.29)}

* input pair, gm/id 15 at 620 uA (gmid_nfet_01v8_lvt, l 0.5), for 9.5 mS at tt, so that its own noise and
* the sources' reach the rail halved in power against a 90 um pair at 310 uA
xmia folda inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5
+ ad={180*0.29} as={180*0.29} pd={2*(180+0.29)} ps={2*(180+0.29)}
xmib foldb inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5
+ ad={180*0.29} as={180*0.29} pd={2*(180+0.29)} ps={2*(180+0.29)}

* top sources, 700 uA at gm/id 7 (gmid_pfet_01v8, l 1, vds 0.4), 0.93 mV of offset sigma with the pair
* narrow so that the fold nodes carry less drain capacitance, which keeps pm_int1 near 68 degrees at ss
xmsa folda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=300 l=1
+ ad={300*0.29} as={300*0.29} pd={2*(300+0.29)} ps={2*(300+0.29)}
xmsb foldb pbias vdda vdda sky130_fd_pr__pfet_01v8 w=300 l=1
+ ad={300*0.29} as={300*0.29} pd={2*(300+0.29)} ps={2*(300+0.29)}

* pfet cascodes, 80 uA at gm/id 13 (gmid_pfet_01v8, l 0.5), wide for the top of the swing
* 75 to 85 uA over the corners lets the output carry about twice that, against 82 uA at the span ends,
* and less current keeps noise off the sinks
xmpca mirror vcp folda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5
+ ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
xmpcb out vcp foldb vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5
+ ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}

* nfet cascodes, 80 uA at gm/id 14 (gmid_nfet_01v8, l 0.5)
xmnca mirror vcn sinka vssa sky130_fd_pr__nfet_01v8 w=21.5 l=0.5
+ ad={21.5*0.29} as={21.5*0.29} pd={2*(21.5+0.29)} ps={2*(21.5+0.29)}
xmncb out vcn sinkb vssa sky130_fd_pr__nfet_01v8 w=21.5 l=0.5
+ ad={21.5*0.29} as={21.5*0.29} pd={2*(21.5+0.29)} ps={2*(21.5+0.29)}

* mirror sinks, 80 uA at gm/id 8 (gmid_nfet_01v8, between l 4 and l 8)
* l 6 keeps their flicker low and puts the mirror pole near 20 MHz, well below the loop crossover,
* but near enough that the mirror still cancels common-mode bias noise across the band
xmsna sinka mirror vssa vssa sky130_fd_pr__nfet_01v8 w=71.1 l=6
+ ad={71.1*0.29} as={71.1*0.29} pd={2*(71.1+0.29)} ps={2*(71.1+0.29)}
xmsnb sinkb mirror vssa vssa sky130_fd_pr__nfet_01v8 w=71.1 l=6
+ ad={71.1*0.29} as={71.1*0.29} pd={2*(71.1+0.29)} ps={2*(71.1+0.29)}

* wire estimates
cw_folda folda vssa 5f
cw_foldb foldb vssa 5f
cw_mirror mirror vssa 5f
cw_tail tail vssa 5f
.ends ota
