noise8: the eight-path variant's quantizer resistors and both integrators at a 1.80 V rail, two windows open
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/cells/quantizer8.spice
.include $ROOT/benches/sources.spice

* bench sources, the rail source carries the noise input
vsupply vdda 0 {vdd}
vrail_src rail_src 0 dc 1.8 ac 1
rrail rail_src vrail 1
vcm_src vcm_src 0 0.9
rvcm vcm_src vcm 5
vrefp_src vrefp_src 0 1.5
rvrefp vrefp_src vrefp 5
vrefn_src vrefn_src 0 0.3
rvrefn vrefn_src vrefn 5
ibias iin 0 20u

* path 0 open to vrefn (bit 1), path 1 open to vrefp (bit 0), paths 2 to 7 held at vcm, so that every
* rf reaches s as in the running loop, where the far ends are held between windows; comparators in reset
vhigh high 0 {vdd}
vlow low 0 0
xquant vrail vrefn vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vrefn vrefn vrefn vrefn
+ vcm s out2
+ low low low low low low low low
+ high high low low low low low low low low high high high high high high
+ low low high high high high high high high high low low low low low low
+ b0 b1 b2 b3 b4 b5 b6 b7 vdda 0 quantizer8
vbit0 bit0 0 {vdd}
rbit0 bit0 b0 1k
vbit1 bit1 0 0
rbit1 bit1 b1 1k
.nodeset v(b0)={vdd} v(b1)=0

* integrators, built from their parts so that the bench resistors reach c1 and c2
xbias iin ib1 ib2 vdda 0 bias8
xota1 vcm s out1 ib1 vdda 0 ota8
xcode code0 code1 code2 code3 code4 0 static_code code={code}
xnet1 out1 mid1 s code0 code1 code2 code3 code4 vdda 0 integrator1_8_network
xota2 vcm s2 out2 ib2 vdda 0 ota2_8
xnet2 out1 out2 mid2 s2 code0 code1 code2 code3 code4 vdda 0 integrator2_8_network

* bench only: dc paths across c1 and c2 so that the operating point exists; the one across c2 is
* a quarter, as r3 is half of integrator2's, to keep out2's dc gain from out1's offset
xrdc1 mid1 dc1 0 sky130_fd_pr__res_high_po w=0.35 l=995
vdc1 dc1 s 0
xrdc2 mid2 s2 0 sky130_fd_pr__res_high_po w=0.35 l=248

.options sparse

.control
set num_threads=1
set filetype=ascii
op

* the references' and rail's small errors leave some nA into s, which would move out2 by about
* 10 mV each through the dc paths, so the rail is trimmed in one linear step; the step's slope is
* taken from a second operating point 1 mV up, because ota1's finite gain lets s move and the
* array's conductance at s then takes most of a step sized by rin alone
let dc_before = i(vdc1)
set dc_before = "$&dc_before"
alter vrail_src dc = 1.801
op
let slope = (i(vdc1) - $dc_before) / 1e-3
let trim_mv = -1000 * $dc_before / slope
let rail_trimmed = 1.8 + trim_mv / 1000
print trim_mv
alter vrail_src dc = rail_trimmed
op
let s_offset_mv = 1000 * (v(s) - v(vcm))
let out1_v = v(out1)
let out2_v = v(out2)
print s_offset_mv out1_v out2_v
set held = 0
if abs(s_offset_mv) < 1 & out1_v > 0.5 & out1_v < 1.3 & out2_v > 0.5 & out2_v < 1.3
  set held = 1
end
* the integrated plot is the current one after the analysis
noise v(out2) vrail_src dec 50 10k 1.5625meg 1
if $held = 1
  let vn_uv = 1e6 * inoise_total
  print vn_uv
  write noise8_totals.raw
end
.endc
.end
