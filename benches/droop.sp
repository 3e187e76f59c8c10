droop: 100 mV rail step tracked by the modulator and the decimator
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
.include $ROOT/cells/core_droop.spice
.include $ROOT/benches/sources.spice

* the step time is also in droop_post.py
xsrc vrail vcm vrefp vrefn ibias clk200 vdda 0 bench_sources rail=1.80 step=-0.10 step_at=450n
xdut vrail clk200 vcm vrefp vrefn ibias b0 b1 b2 b3 clk50 vdda 0 core_droop

* decimator reset, released after the phase generator has settled
vrst rst_n 0 pwl(0 0 100n 0 100.1n {vdd})

* decimator in verilator, one vector each way, bridges with real delays
.model tobit adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model toana dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model decim d_cosim simulation="$ROOT/build/decimator_cosim.so" delay=10p
abits [clk50 rst_n b3 b2 b1 b0] [dclk drst db3 db2 db1 db0] tobit
adec [dclk drst db3 db2 db1 db0] [dvalid dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] decim
aword [dvalid dw12 dw11 dw10 dw9 dw8 dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0]
+ [valid w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] toana

* standard-cell pin loads on the bits
cb0 b0 0 8f
cb1 b1 0 8f
cb2 b2 0 8f
cb3 b3 0 8f
cclk50 clk50 0 8f

* integrators start at vcm, as after a reset, so the loop does not start from a railed state
.ic v(xdut.out1)=0.9 v(xdut.out2)=0.9 v(xdut.s)=0.9

* ngspice lowers trtol to 1 when XSPICE devices are present, which doubled the run time
* the bridges only sample the bits and drive unloaded nodes, so the analog default of 7 is restored
* reltol stays at its default of 1e-3, as in the dc_track deck, for the comparators' decisions
.options klu xtrtol=7

* five words from 1.5 us after the step
.save v(clk50) v(valid) v(w12) v(w11) v(w10) v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2)
+ v(w1) v(w0) v(vrail) v(vdda) v(b0) v(b1) v(b2) v(b3)
.tran 5n 2370n

.control
set num_threads=1
run
rusage time traniter tranpoints rejected loadtime
wrdata words.txt v(clk50) v(valid) v(w12) v(w11) v(w10) v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2) v(w1) v(w0) v(vrail) v(vdda) v(b0) v(b1) v(b2) v(b3)
.endc
.end
