ota1_branches8: ota8's direct and mirrored branch currents into out1 over its differential input, with the variant's load
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/cells/quantizer8.spice
.include $ROOT/benches/sources.spice

* bench sources
vsupply vdda 0 {vdd}
vrail_src rail_src 0 1.8
rrail rail_src vrail 1
vcm_src vcm_src 0 0.9
rvcm vcm_src vcm 5
vrefp_src vrefp_src 0 1.5
rvrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 0.3
rvrefn vrefn_src vrefn 5
ibias iin 0 20u

* every window closed and every hold on, as in the loop deck
vhigh high 0 {vdd}
vlow low 0 0
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vcm s out2
+ low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high
+ low low low low low low low low
+ b0 b1 b2 b3 b4 b5 b6 b7 vdda 0 quantizer8

xcode code0 code1 code2 code3 code4 0 static_code code={code}

* the differential input sits between vcm and the pair's inp gate, positive raising out1; it ramps
* from -0.2 to 0.2 V over 400 us, slow against the dc paths across c1 and c2
xbias iin ib1 ib2 vdda 0 bias8
vdiff inp vcm dc 0 pwl(0 -0.2 400u 0.2)
xota1 inp s amp1 ib1 vdda 0 ota8
vout1 out1 amp1 dc 0
xnet1 out1 mid1 s code0 code1 code2 code3 code4 vdda 0 integrator1_8_network
xota2 vcm s2 out2 ib2 vdda 0 ota2_8
xnet2 out1 out2 mid2 s2 code0 code1 code2 code3 code4 vdda 0 integrator2_8_network

* bench only: the loop deck's dc paths across c1 and c2
xrdc1 mid1 s 0 sky130_fd_pr__res_high_po w=0.35 l=995
xrdc2 mid2 s2 0 sky130_fd_pr__res_high_po w=0.35 l=248

* out1 is held at its operating point for the sweep, through 1 Ohm once rhold is lowered,
* because OTA1's gain would rail it within a few mV of input
vhold hold 0 dc 0.9
rhold hold out1 1e12

.control
set num_threads=1
set filetype=ascii
op
let out1_op = v(out1)
let s_offset_mv = 1000 * (v(s) - v(vcm))
let direct_op_ua = 1e6 * @m.xota1.xmpcb.msky130_fd_pr__pfet_01v8[id]
let mirror_op_ua = 1e6 * @m.xota1.xmncb.msky130_fd_pr__nfet_01v8[id]
print out1_op s_offset_mv direct_op_ua mirror_op_ua
alter vhold dc = out1_op
alter rhold = 1
save v(inp) v(s) v(vcm) v(out1) i(vout1) @m.xota1.xmpcb.msky130_fd_pr__pfet_01v8[id] @m.xota1.xmncb.msky130_fd_pr__nfet_01v8[id]
* a slow ramp in place of a dc sweep, because with ngbehavior=hsa, as sign-off runs ngspice, every
* dc sweep point falls back to gmin stepping and the sweep costs about 60 s in place of 3; linearize
* gives 2 mV steps
tran 2u 400u 0 2u
linearize
let input = v(inp) - v(s)
let out = -i(vout1)
let direct = abs(@m.xota1.xmpcb.msky130_fd_pr__pfet_01v8[id])
let mirror = abs(@m.xota1.xmncb.msky130_fd_pr__nfet_01v8[id])
wrdata branches.txt input out direct mirror

* the mirror's pole from the short-circuit transconductance, out1 still held
alter vdiff dc = 0
alter vdiff ac = 1
ac dec 40 100k 2g
let gm_ac = -i(vout1)
wrdata branches_ac.txt gm_ac
.endc
.end
