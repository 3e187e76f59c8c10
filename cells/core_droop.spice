.subckt core_droop vrail clk200 vcm vrefp vrefn ibias b0 b1 b2 b3 clk50 code0 code1 code2 code3 code4
+ reset charge strobe tuned cmp cmpb vdda vssa
xbias ibias ib1 ib2 vdda vssa bias
xint1 s out1 vcm ib1 code0 code1 code2 code3 code4 vdda vssa integrator1
xint2 out1 out2 vcm ib2 code0 code1 code2 code3 code4 vdda vssa integrator2
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vcm s out2
+ ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b
+ b0 b1 b2 b3 vdda vssa quantizer
xphase clk200 ck0 ck1 ck2 ck3 w0 w1 w2 w3 w0b w1b w2b w3b d0 d1 d2 d3 d0b d1b d2b d3b
+ clk50 vdda vssa phasegen
xassist b0 b1 b2 b3 w0 w1 w2 w3 w0b w1b w2b w3b vrefp vrefn out1 vdda vssa assist
xtune vrefp vrefn reset charge strobe tuned code0 code1 code2 code3 code4 cmp cmpb vdda vssa rctune

* the paths' reference pins and roff join here, wire estimates
cw_vrefp vrefp vssa 20f
cw_vrefn vrefn vssa 20f

* clock route from the pad, wire estimate
cw_clk clk200 vssa 15f
.ends core_droop
