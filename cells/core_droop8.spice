.subckt core_droop8 vrail clk400 vcm vrefp vrefn ibias b0 b1 b2 b3 b4 b5 b6 b7 retime0 retime1 clk50
+ code0 code1 code2 code3 code4 reset charge strobe tuned cmp cmpb vdda vssa
xbias ibias ib1 ib2 vdda vssa bias8
xint1 s out1 vcm ib1 code0 code1 code2 code3 code4 vdda vssa integrator1_8
xint2 out1 out2 vcm ib2 code0 code1 code2 code3 code4 vdda vssa integrator2_8
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vcm s out2 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b
+ b0 b1 b2 b3 b4 b5 b6 b7 vdda vssa quantizer8
xphase clk400 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7 d0b d1b d2b d3b d4b d5b d6b d7b
+ clk50 retime0 retime1 vdda vssa phasegen8
xtune vrefp vrefn reset charge strobe tuned code0 code1 code2 code3 code4 cmp cmpb vdda vssa rctune

* the paths' reference pins and roff join here, wire estimates
cw_vrefp vrefp vssa 20f
cw_vrefn vrefn vssa 20f

* clock route from the pad, wire estimate
cw_clk clk400 vssa 15f
.ends core_droop8
