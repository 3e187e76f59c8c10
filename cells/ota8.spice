* ota8: ota's folded cascode for the variant's first integrator, its internal poles about twice ota's
* every current is a ratio of the 20 uA that ib takes, 1.6 mA in all
.subckt ota8 inp inn out ib vdda vssa

* reference diode and half-current copies, l 2 against flicker
xmnr ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=11.4 l=2
+ ad={11.4*0.29} as={11.4*0.29} pd={2*(11.4+0.29)} ps={2*(11.4+0.29)}
xmnp pbias ib vssa vssa sky130_fd_pr__nfet_01v8 w=5.7 l=2
+ ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}
xmnc vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=5.7 l=2
+ ad={5.7*0.29} as={5.7*0.29} pd={2*(5.7+0.29)} ps={2*(5.7+0.29)}

* top source bias, at the top sources' own current density
xmpd pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=1
+ ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)}
xmpn vcn pbias vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=1
+ ad={3*0.29} as={3*0.29} pd={2*(3+0.29)} ps={2*(3+0.29)}

* nfet cascode bias: the replica diode at the cascodes' density stands on 0.34 V of res_high_po, which
* the sinks get as drain voltage, enough for their saturation at ff
xmncd vcn vcn ncr vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.5
+ ad={1.5*0.29} as={1.5*0.29} pd={2*(1.5+0.29)} ps={2*(1.5+0.29)}
xrcn ncr vssa vssa sky130_fd_pr__res_high_po w=1 l=105

* pfet cascode bias, 0.4 V across the top sources in the same way; they read 0.32 V in the loop bench at tt,
* as the cascodes sit at a lower drain voltage than their replica
xrcp vdda pcr vssa sky130_fd_pr__res_high_po w=1 l=120
xmpcd pcr vcp vcp vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.5
+ ad={2.8*0.29} as={2.8*0.29} pd={2*(2.8+0.29)} ps={2*(2.8+0.29)}

* tail, 1.0 mA at gm/id 11.7 (gmid_nfet_01v8, l 2, vds 0.4)
xmt tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=590 l=2
+ ad={590*0.29} as={590*0.29} pd={2*(590+0.29)} ps={2*(590+0.29)}

* input pair, gm/id 16 at 500 uA (gmid_nfet_01v8_lvt, l 0.5), 8.1 mS against ota's 4.7 mS for the noise
* (design review R65); twice ota's area takes the amplifier's offset sigma to 0.93 mV over 30 samples (offset bench)
xmia folda inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5
+ ad={180*0.29} as={180*0.29} pd={2*(180+0.29)} ps={2*(180+0.29)}
xmib foldb inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=180 l=0.5
+ ad={180*0.29} as={180*0.29} pd={2*(180+0.29)} ps={2*(180+0.29)}

* top sources, 780 uA at gm/id 6.8 (gmid_pfet_01v8, l 1); low gm/id keeps their noise off the pair,
* and the width is 1.3 times the diode ratio, which their low drain voltage takes back
xmsa folda pbias vdda vdda sky130_fd_pr__pfet_01v8 w=304 l=1
+ ad={304*0.29} as={304*0.29} pd={2*(304+0.29)} ps={2*(304+0.29)}
xmsb foldb pbias vdda vdda sky130_fd_pr__pfet_01v8 w=304 l=1
+ ad={304*0.29} as={304*0.29} pd={2*(304+0.29)} ps={2*(304+0.29)}

* pfet cascodes, 280 uA at gm/id 8.5 (gmid_pfet_01v8, l 0.5)
* the fold pole is their gm over the fold's capacitance, so they carry 0.57 of the pair's current at a
* high ft; at ota's 0.26 pm1 read 52 degrees at ss (loop bench)
xmpca mirror vcp folda vdda sky130_fd_pr__pfet_01v8 w=83 l=0.5
+ ad={83*0.29} as={83*0.29} pd={2*(83+0.29)} ps={2*(83+0.29)}
xmpcb out vcp foldb vdda sky130_fd_pr__pfet_01v8 w=83 l=0.5
+ ad={83*0.29} as={83*0.29} pd={2*(83+0.29)} ps={2*(83+0.29)}

* nfet cascodes, 280 uA at gm/id 11.6 (gmid_nfet_01v8, l 0.5)
xmnca mirror vcn sinka vssa sky130_fd_pr__nfet_01v8 w=44 l=0.5
+ ad={44*0.29} as={44*0.29} pd={2*(44+0.29)} ps={2*(44+0.29)}
xmncb out vcn sinkb vssa sky130_fd_pr__nfet_01v8 w=44 l=0.5
+ ad={44*0.29} as={44*0.29} pd={2*(44+0.29)} ps={2*(44+0.29)}

* mirror sinks, 280 uA at gm/id 7.8 (gmid_nfet_01v8, between l 2 and l 4)
* l 3 puts the mirror pole near 85 MHz, about twice ota's; l 2 doubled it again, but the sinks' flicker
* then took the noise to 73 uV, as a sink's flicker current goes as its current over l squared
xmsna sinka mirror vssa vssa sky130_fd_pr__nfet_01v8 w=113 l=3
+ ad={113*0.29} as={113*0.29} pd={2*(113+0.29)} ps={2*(113+0.29)}
xmsnb sinkb mirror vssa vssa sky130_fd_pr__nfet_01v8 w=113 l=3
+ ad={113*0.29} as={113*0.29} pd={2*(113+0.29)} ps={2*(113+0.29)}

* wire estimates, the fold and tail nets twice ota's for the wider devices
cw_folda folda vssa 10f
cw_foldb foldb vssa 10f
cw_mirror mirror vssa 10f
cw_tail tail vssa 10f
cw_sinka sinka vssa 5f
cw_sinkb sinkb vssa 5f
cw_pbias pbias vssa 10f
cw_vcp vcp vssa 10f
cw_vcn vcn vssa 10f
.ends ota8
