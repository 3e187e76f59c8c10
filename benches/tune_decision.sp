tune_decision: one comparison of the rc tuner at a static code, its charge started early by lead
.include $ROOT/cells/rctune.spice
.include $ROOT/benches/sources.spice

vsupply vdda 0 {vdd}

* references through 5 ohm
vrefp_src vrefp_src 0 1.5
rvrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 0.3
rvrefn vrefn_src vrefn 5

* two trials of reset, charge and strobe frames of 20 ns, as the logic drives them, and in the
* second the charge frame starts lead ns early so that the replica ends above the tap; the first
* leaves the comparator and the tap as an earlier trial would
* the edges are tanh steps of about 100 ps, because a pwl breakpoint that falls on the solver's
* time grid stops the run with a time step too small
.param t1 = {90n - lead * 1n}
.func edge(at) {0.5 * (1 + tanh((time - at) / 30p))}
breset reset 0 v = {vdd} * (1 - edge(30n) + edge(70n) - edge(t1) + edge(130n))
bcharge charge 0 v = {vdd} * (edge(30n) - edge(50n) + edge(t1) - edge(110n))
bstrobe strobe 0 v = {vdd} * (edge(50n) - edge(70n) + edge(110n) - edge(130n))
vtuned tuned 0 0
xcode code0 code1 code2 code3 code4 0 static_code code={code}

xtune vrefp vrefn reset charge strobe tuned code0 code1 code2 code3 code4 cmp cmpb vdda 0 rctune

* standard-cell pin loads
ccmp cmp 0 2f
ccmpb cmpb 0 2f

.options klu

.save v(cmp) v(cmpb) v(xtune.rep) v(xtune.tap) v(xtune.threshold) v(xtune.stb3) v(xtune.clk)
.tran 20p 132n 0 20p

.control
set num_threads=1
run
rusage time
let excess = v(xtune.rep) - v(xtune.tap)
* the replica as the comparator's clock starts less the divider's threshold while the tap is held,
* then replica less tap at the clock, when an output has risen, and from the clock until the
* replica's reset
meas tran clock_at when v(xtune.clk)=0.9 rise=2
meas tran replica_v find v(xtune.rep) when v(xtune.stb3)=0.9 rise=2
meas tran inputs_v find excess when v(xtune.stb3)=0.9 rise=2
let settled_at = clock_at + 5n
meas tran threshold_v find v(xtune.threshold) at=settled_at
let excess_v = replica_v - threshold_v
let outputs = v(cmp) + v(cmpb)
meas tran decided_at when outputs=0.9 rise=1 from=clock_at
meas tran decided_v find excess at=decided_at
meas tran swing_low min excess from=clock_at to=129.5n
meas tran swing_high max excess from=clock_at to=129.5n
meas tran cmp_v find v(cmp) at=129.5n
meas tran cmpb_v find v(cmpb) at=129.5n
let excess_mv = 1e3 * excess_v
let tap_mv = 1e3 * (excess_v - inputs_v)
let drift_mv = 1e3 * (decided_v - inputs_v)
let resolve_ns = 1e9 * (decided_at - clock_at)
let swing_low_mv = 1e3 * swing_low
let swing_high_mv = 1e3 * swing_high
let above = (cmp_v gt 0.9) - (cmpb_v gt 0.9)
print excess_mv tap_mv drift_mv resolve_ns swing_low_mv swing_high_mv above
linearize excess v(xtune.clk) v(cmp) v(cmpb) v(xtune.rep) v(xtune.tap) v(xtune.threshold)
wrdata decision.txt excess v(xtune.clk) v(cmp) v(cmpb) v(xtune.rep) v(xtune.tap) v(xtune.threshold)
.endc
.end
