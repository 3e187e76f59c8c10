* bench supplies, references, bias and clock driver
.subckt bench_sources vrail vcm vrefp vrefn ibias clk200 vdda vssa rail=1.8 step=0 step_at=1 vref_ohm=5
vsupply vdda vssa {vdd}

* rail with an optional step of 50 ns edge
vrail_src rail_src vssa pwl(0 {rail} {step_at} {rail} {step_at+50n} {rail+step})
rrail rail_src vrail 1

vcm_src vcm_src vssa 0.9
rvcm vcm_src vcm {vref_ohm}
vrefp_src vrefp_src vssa 1.5
rvrefp vrefp_src vrefp {vref_ohm}
vrefn_src vrefn_src vssa 0.3
rvrefn vrefn_src vrefn {vref_ohm}

ibias_src ibias vssa 20u

* 200 MHz from a 50 Ohm generator with 50 ps edges into a two-inverter buffer
vclkdrv clkdrv vssa {vdd}
vgen gen vssa pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rgen gen clkin 50
xpa clka clkin clkdrv clkdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna clka clkin vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb clk200 clka clkdrv clkdrv sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb clk200 clka vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bench_sources

* the eight-path variant's bench, the same sources with its 400 MHz clock
.subckt bench_sources8 vrail vcm vrefp vrefn ibias clk400 vdda vssa rail=1.8 step=0 step_at=1 vref_ohm=5
vsupply vdda vssa {vdd}

* rail with an optional step of 50 ns edge
vrail_src rail_src vssa pwl(0 {rail} {step_at} {rail} {step_at+50n} {rail+step})
rrail rail_src vrail 1

vcm_src vcm_src vssa 0.9
rvcm vcm_src vcm {vref_ohm}
vrefp_src vrefp_src vssa 1.5
rvrefp vrefp_src vrefp {vref_ohm}
vrefn_src vrefn_src vssa 0.3
rvrefn vrefn_src vrefn {vref_ohm}

ibias_src ibias vssa 20u

* 400 MHz from a 50 Ohm generator with 50 ps edges into a two-inverter buffer
vclkdrv clkdrv vssa {vdd}
vgen gen vssa pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)
rgen gen clkin 50
xpa clka clkin clkdrv clkdrv sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna clka clkin vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb clk400 clka clkdrv clkdrv sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xnb clk400 clka vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends bench_sources8

* static bank code, each bit at vdd or 0 from the code
.subckt static_code code0 code1 code2 code3 code4 vssa code=13
vbit0 code0 vssa {vdd*(floor(code/1)-2*floor(code/2))}
vbit1 code1 vssa {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 code2 vssa {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 code3 vssa {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 code4 vssa {vdd*(floor(code/16)-2*floor(code/32))}
.ends static_code

* the tuner's controls after tuned, the replica held at vrefn and the comparator and divider off
.subckt tuner_idle reset charge strobe tuned vssa
vreset reset vssa {vdd}
vcharge charge vssa 0
vstrobe strobe vssa 0
vtuned tuned vssa {vdd}
.ends tuner_idle
