startup: the phase generator started by .ic in each of its sixteen counter states, eight clk400 periods to reach its cycle and eight more in it
.include $ROOT/cells/phasegen8.spice
.include $ROOT/benches/sources.spice

.param start=0

* the bench's supply and 400 MHz clock, with a resistor in place of bias8 to sink the bias current
xsrc vrail vcm vrefp vrefn ibias clk400 vdda 0 bench_sources8
rbias ibias 0 10k

* clock route from the pad, wire estimate
cw_clk clk400 0 15f

xpg clk400 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 w0 w1 w2 w3 w4 w5 w6 w7
+ w0b w1b w2b w3b w4b w5b w6b w7b d0 d1 d2 d3 d4 d5 d6 d7
+ d0b d1b d2b d3b d4b d5b d6b d7b clk50 retime0 retime1 vdda 0 phasegen8

* each path's comparator clock and fbpath gate inputs as capacitors of their gate charge, 1.28 fF a
* micron of width at l 0.15 (sizing/delay_inv.txt) and 8.4 fF/um2 for the lvt hold gates
* the counter's next state depends on none of these lines, and quantizer8's 456 MOSFETs would more
* than double the run, while at tt the window and clock edges land only 10 to 20 ps later than on it
.subckt path_load ck w wb d db vss
* comparator tail 16 um and four 1 um resets
cck ck vss 26f
* 12 + 8 + 3 + 6 um
cw w vss 37f
* 8 + 6 + 18 + 3.6 um
cwb wb vss 46f
* 18 + 3.6 um, lvt 16 x 0.42 um
cd d vss 84f
* 3 + 6 um, lvt 19.2 x 0.35 um
cdb db vss 68f
.ends
xload0 ck0 w0 w0b d0 d0b 0 path_load
xload1 ck1 w1 w1b d1 d1b 0 path_load
xload2 ck2 w2 w2b d2 d2b 0 path_load
xload3 ck3 w3 w3b d3 d3b 0 path_load
xload4 ck4 w4 w4b d4 d4b 0 path_load
xload5 ck5 w5 w5b d5 d5b 0 path_load
xload6 ck6 w6 w6b d6 d6b 0 path_load
xload7 ck7 w7 w7b d7 d7b 0 path_load

* logic pins
cclk50 clk50 0 8f
cretime0 retime0 0 8f
cretime1 retime1 0 8f

* start state q1 q2 q3 q4 is the parameter start in binary, q1 first
.ic v(xpg.q1)={vdd*(floor(start/8)-2*floor(start/16))} v(xpg.q2)={vdd*(floor(start/4)-2*floor(start/8))} v(xpg.q3)={vdd*(floor(start/2)-2*floor(start/4))} v(xpg.q4)={vdd*(floor(start/1)-2*floor(start/2))}

.options klu
.save v(clk400) v(vdda) v(xpg.q1) v(xpg.q2) v(xpg.q3) v(xpg.q4)
.tran 100p 42n

.control
set num_threads=1
* one run for each start, appended to one table in order of start
set appendwrite
let start = 0
while start < 16
  alterparam start = $&start
  reset
  run
  rusage time traniter tranpoints rejected loadtime
  wrdata counter.txt v(clk400) v(vdda) v(xpg.q1) v(xpg.q2) v(xpg.q3) v(xpg.q4)
  destroy all
  let start = start + 1
end
.endc
.end
