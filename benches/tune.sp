tune: rc tuner and its logic from the release of rst_n until tuned
.include $ROOT/cells/rctune.spice

vsupply vdda 0 {vdd}

* references through 5 ohm
vrefp_src vrefp_src 0 1.5
rvrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 0.3
rvrefn vrefn_src vrefn 5

* 50 MHz from a 50 ohm generator with 50 ps edges into a two-inverter buffer
vgen gen 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)
rgen gen clkin 50
xpa clka clkin vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna clka clkin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb clk50 clka vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb clk50 clka 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* released mid-frame after the references and the divider's tap have settled
vrst rst_n 0 pwl(0 0 50n 0 50.1n {vdd})

xtune vrefp vrefn reset charge strobe tuned code0 code1 code2 code3 code4 cmp cmpb vdda 0 rctune

* tuner logic in verilator, one vector each way, bridges with real delays
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model tolevel dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
.model tuner d_cosim simulation="$ROOT/build/rctune_cosim.so" delay=10p
ain [clk50 rst_n cmp cmpb] [dclk drst dcmp dcmpb] tobit
alogic [dclk drst dcmp dcmpb] [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset] tuner
aout [dtuned dcode4 dcode3 dcode2 dcode1 dcode0 dstrobe dcharge dreset]
+ [tuned code4 code3 code2 code1 code0 strobe charge reset] tolevel

* standard-cell pin loads
ccmp cmp 0 2f
ccmpb cmpb 0 2f
cclk50 clk50 0 2f

* ngspice lowers trtol to 1 when xspice devices are present, restored as in the droop deck
.options klu xtrtol=7

.save v(clk50) v(rst_n) v(tuned) v(code0) v(code1) v(code2) v(code3) v(code4) v(strobe) v(charge) v(reset)
+ v(cmp) v(cmpb) v(xtune.rep) v(xtune.tap) v(xtune.stb3)
.tran 0.1n 440n

.control
set num_threads=1
run
rusage time
meas tran release_at when v(rst_n)=0.9 rise=1
meas tran tuned_at when v(tuned)=0.9 rise=1
* replica less tap as each comparison starts, 1 to 5 from bit 4
let excess = v(xtune.rep) - v(xtune.tap)
meas tran margin1 find excess when v(xtune.stb3)=0.9 rise=1
meas tran margin2 find excess when v(xtune.stb3)=0.9 rise=2
meas tran margin3 find excess when v(xtune.stb3)=0.9 rise=3
meas tran margin4 find excess when v(xtune.stb3)=0.9 rise=4
meas tran margin5 find excess when v(xtune.stb3)=0.9 rise=5
let last = length(time) - 1
let code = (v(code0)[last] gt 0.9) + 2 * (v(code1)[last] gt 0.9) + 4 * (v(code2)[last] gt 0.9) + 8 * (v(code3)[last] gt 0.9) + 16 * (v(code4)[last] gt 0.9)
let tuned_ns = 1e9 * (tuned_at - release_at)
print code tuned_ns
.endc
.end
