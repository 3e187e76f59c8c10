startup: the phase generator's counter started by .ic in each of its sixteen states, eight clk400 periods to reach its cycle and eight more in it
.include $ROOT/cells/phasegen8.spice
.include $ROOT/benches/sources.spice

.param start=0

* the bench's supply and 400 MHz clock, with a resistor in place of bias8 to sink the bias current
xsrc vrail vcm vrefp vrefn ibias clk400 vdda 0 bench_sources8
rbias ibias 0 10k

* clock route from the pad and phasegen8's own clock wire, 25 fF, and the comparator clocks' inverter,
* 12 um of gate at 1.28 fF a micron (sizing/delay_inv.txt)
cw_clk clk400 0 25f
cclkc clk400 0 15f

* the counter's next state depends on nothing else in phasegen8, so the deck takes phasegen8's own
* counter subcircuit with the window register and its clock inverter on the counter's outputs
xregister_clock clk400 clkn vdda 0 pg8_register_clock
xcounter clk400 q1 q2 q3 q4 q1b q2b q3b q4b vdda 0 pg8_counter
xregister clkn q1 q2 q3 q4 q1b q2b q3b q4b p1 p2 p3 p4 p1b p2b p3b p4b vdda 0 pg8_register

* start state q1 q2 q3 q4 is the parameter start in binary, q1 first
.ic v(q1)={vdd*(floor(start/8)-2*floor(start/16))} v(q2)={vdd*(floor(start/4)-2*floor(start/8))} v(q3)={vdd*(floor(start/2)-2*floor(start/4))} v(q4)={vdd*(floor(start/1)-2*floor(start/2))}

.options klu
.save v(clk400) v(vdda) v(q1) v(q2) v(q3) v(q4)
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
  wrdata counter.txt v(clk400) v(vdda) v(q1) v(q2) v(q3) v(q4)
  destroy all
  let start = start + 1
end
.endc
.end
