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

* pfet cascode bias, 0.29 V across the top sources at tt and 0.26 V at ff in the same way
* at l 74 the sources left saturation at ff, and OTA1's gm there read 3.9 mS against 5.4 mS at l 104
* with a 90 um pair (open-loop dc sweep with r3 as the load)
xrcp vdda pcr vssa sky130_fd_pr__res_high_po w=1 l=104
xmpcd pcr vcp vcp vdda sky130_fd_pr__pfet_01v8 w=10.3 l=0.5
+ ad={10.3*0.29} as={10.3*0.29} pd={2*(10.3+0.29)} ps={2*(10.3+0.29)}

* tail, 1.24 mA at gm/id 11.7 (gmid_nfet_01v8, l 2, vds 0.4)
xmt tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=732 l=2
+ ad={732*0.29} as={732*0.29} pd={2*(732+0.29)} ps={2*(732+0.29)}

* input pair, 620 uA at gm/id 12.8 (gmid_nfet_01v8_lvt, l 0.5), the low gm/id buying gm for less
* capacitance at s than width alone would; OTA1's gm reads 7.3, 7.6 and 6.1 mS at tt, ss and ff
* 60 um2 a side, 1.11 mV of offset sigma with the sources (offset bench, 30 samples at tt)
xmia folda inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5
+ ad={120*0.29} as={120*0.29} pd={2*(120+0.29)} ps={2*(120+0.29)}
xmib foldb inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5
+ ad={120*0.29} as={120*0.29} pd={2*(120+0.29)} ps={2*(120+0.29)}

* top sources, 700 uA at gm/id 9.4 (gmid_pfet_01v8, l 1, vds 0.4)
* with the sinks they give 18.1 uV at tt and 20.2 uV at ff of the rail noise (noise bench)
xmsa folda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=587 l=1
+ ad={587*0.29} as={587*0.29} pd={2*(587+0.29)} ps={2*(587+0.29)}
xmsb foldb pbias vdda vdda sky130_fd_pr__pfet_01v8 w=587 l=1
+ ad={587*0.29} as={587*0.29} pd={2*(587+0.29)} ps={2*(587+0.29)}

* pfet cascodes, 80 uA at gm/id 13 (gmid_pfet_01v8, l 0.5), wide for the top of the swing
* 80 uA is about twice the output current at the span ends, and less current keeps noise off the sinks
* the top sources at 0.29 V give the branches 98 uA at tt and 115 uA at ff; trimmed to 82 uA at tt
* (573 um sources) the gm at 15 mV fell from 7.3 to 6.9 mS at ss, so the excess is kept for linearity
xmpca mirror vcp folda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5
+ ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}
xmpcb out vcp foldb vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5
+ ad={80*0.29} as={80*0.29} pd={2*(80+0.29)} ps={2*(80+0.29)}

* nfet cascodes, 80 uA at gm/id 14 (gmid_nfet_01v8, l 0.5)
xmnca mirror vcn sinka vssa sky130_fd_pr__nfet_01v8 w=21.5 l=0.5
+ ad={21.5*0.29} as={21.5*0.29} pd={2*(21.5+0.29)} ps={2*(21.5+0.29)}
xmncb out vcn sinkb vssa sky130_fd_pr__nfet_01v8 w=21.5 l=0.5
+ ad={21.5*0.29} as={21.5*0.29} pd={2*(21.5+0.29)} ps={2*(21.5+0.29)}

* mirror sinks, 80 uA at gm/id 8 (gmid_nfet_01v8, l 4)
* l 4 at the same w/l takes the mirror's gate area to 0.44 times that of l 6, so its pole sits about
* 2.25 times higher and the windows' current at s sees less lag
xmsna sinka mirror vssa vssa sky130_fd_pr__nfet_01v8 w=47.4 l=4
+ ad={47.4*0.29} as={47.4*0.29} pd={2*(47.4+0.29)} ps={2*(47.4+0.29)}
xmsnb sinkb mirror vssa vssa sky130_fd_pr__nfet_01v8 w=47.4 l=4
+ ad={47.4*0.29} as={47.4*0.29} pd={2*(47.4+0.29)} ps={2*(47.4+0.29)}

* wire estimates
cw_folda folda vssa 5f
cw_foldb foldb vssa 5f
cw_mirror mirror vssa 5f
cw_tail tail vssa 5f
.ends ota
