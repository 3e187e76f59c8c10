noise8: eight-path front end at a 1.80 V rail, two windows open, far ends held or floating
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice
.include $ROOT/cells/quantizer.spice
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

* eight paths from two copies of the landed quantizer on one s and one out2; the second copy's rin and
* roff are left open, so that s carries one rin, one roff and eight rf of 7 units each
* path 0 open to vrefn (bit 1) and path 1 to vrefp (bit 0) as in the noise deck; comparators in reset
vhigh high 0 {vdd}
vlow low 0 0
xquant0 vrail vrefn vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vcm s out2
+ low low low low high high low low low low high high low low hold2 hold3 high high holdb2 holdb3
+ b0 b1 b2 b3 vdda 0 quantizer
xquant1 open_rin open_roff vrefp vrefp vrefp vrefp vrefn vrefn vrefn vrefn vcm s out2
+ low low low low low low low low high high high high hold4 hold5 hold6 hold7 holdb4 holdb5 holdb6 holdb7
+ b4 b5 b6 b7 vdda 0 quantizer
vbit0 bit0 0 {vdd}
rbit0 bit0 b0 1k
vbit1 bit1 0 0
rbit1 bit1 b1 1k
.nodeset v(b0)={vdd} v(b1)=0

* hold gates of paths 2 to 7, all on for the held scheme; the control block turns them off but path 7's,
* the path whose dump follows its window just before path 0's opens
vhold2 hold2 0 {vdd}
vholdb2 holdb2 0 0
vhold3 hold3 0 {vdd}
vholdb3 holdb3 0 0
vhold4 hold4 0 {vdd}
vholdb4 holdb4 0 0
vhold5 hold5 0 {vdd}
vholdb5 holdb5 0 0
vhold6 hold6 0 {vdd}
vholdb6 holdb6 0 0
vhold7 hold7 0 {vdd}
vholdb7 holdb7 0 0

* integrators at half of C1, C2 and both leads for 2.5 ns, built from their parts so that the bench
* resistors reach c1 and c2; the amplifiers are today's cells at today's current
xbias iin ib1 ib2 vdda 0 bias
xota1 vcm s out1 ib1 vdda 0 ota
xcode code0 code1 code2 code3 code4 0 static_code code={code}
xnet1 out1 mid1 s code0 code1 code2 code3 code4 vdda 0 half_network1
xota2 vcm s2 out2 ib2 vdda 0 ota2
xnet2 out1 out2 mid2 s2 code0 code1 code2 code3 code4 vdda 0 half_network2

* bench only: dc paths across c1 and c2 so that the operating point exists; the one across c2 is
* half, as r3 is, to keep out2's dc gain from out1's offset
xrdc1 mid1 dc1 0 sky130_fd_pr__res_high_po w=0.35 l=995
vdc1 dc1 s 0
xrdc2 mid2 s2 0 sky130_fd_pr__res_high_po w=0.35 l=497

* the integrator networks with every capacitor of a half-area unit (3 x 1.5 um) in today's counts, so that
* each product halves at the same code; r2, r3 and r4 are today's
.subckt half_network1 out mid s code0 code1 code2 code3 code4 vdda vssa
xr2 out mid vssa sky130_fd_pr__res_high_po w=2 l=12.8
xc1 s mid sky130_fd_pr__cap_mim_m3_1 w=3 l=1.5 m=148 mult=148
xb0 s mid code0 vdda vssa half_bit units=4
xb1 s mid code1 vdda vssa half_bit units=8
xb2 s mid code2 vdda vssa half_bit units=16
xb3 s mid code3 vdda vssa half_bit units=32
xb4 s mid code4 vdda vssa half_bit units=64
xclead out mid sky130_fd_pr__cap_mim_m3_1 w=3 l=1.5 m=7 mult=7
cw_s s vssa 40f
cw_out out vssa 20f
cw_mid mid vssa 10f
.ends half_network1

.subckt half_network2 in out mid s2 code0 code1 code2 code3 code4 vdda vssa
xr3 in s2 vssa sky130_fd_pr__res_high_po w={r3_w} l={r3_l}
xr4 out mid vssa sky130_fd_pr__res_high_po w=2 l=36.2
xc2 s2 mid sky130_fd_pr__cap_mim_m3_1 w=3 l=1.5 m=37 mult=37
xb0 s2 mid code0 vdda vssa half_bit units=1
xb1 s2 mid code1 vdda vssa half_bit units=2
xb2 s2 mid code2 vdda vssa half_bit units=4
xb3 s2 mid code3 vdda vssa half_bit units=8
xb4 s2 mid code4 vdda vssa half_bit units=16
xclead out mid sky130_fd_pr__cap_mim_m3_1 w=3 l=1.5 m=8 mult=8
cw_s2 s2 vssa 20f
cw_out out vssa 30f
cw_mid mid vssa 10f
.ends half_network2

.subckt half_bit s mid on vdda vssa units=1
xc s bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=1.5 m={units} mult={units}
xn bottom on mid vssa sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 m={units} mult={units}
+ ad={0.6*0.29} as={0.6*0.29} pd={2*(0.6+0.29)} ps={2*(0.6+0.29)}
.ends half_bit

.options sparse

.control
set num_threads=1
set filetype=ascii

* the rail is trimmed in one linear step so that no dc current reaches s, as in the noise deck
op
let dc_before = i(vdc1)
set dc_before = "$&dc_before"
alter vrail_src dc = 1.801
op
let slope = (i(vdc1) - $dc_before) / 1e-3
let trim_held_mv = -1000 * $dc_before / slope
let rail_trimmed = 1.8 + trim_held_mv / 1000
print trim_held_mv
alter vrail_src dc = rail_trimmed
op
* vdda at the operating point, comparators in reset, is the amplifiers' and their bias's
let vdda_static_ma = -1000 * i(vsupply)
print vdda_static_ma
let s_offset_held_mv = 1000 * (v(s) - v(vcm))
let out1_held_v = v(out1)
let out2_held_v = v(out2)
print s_offset_held_mv out1_held_v out2_held_v
set settled = 0
if abs(s_offset_held_mv) < 1 & out1_held_v > 0.5 & out1_held_v < 1.3 & out2_held_v > 0.5 & out2_held_v < 1.3
  set settled = 1
end
noise v(out2) vrail_src dec 50 10k 1.5625meg 1
if $settled = 1
  let vn_held_uv = 1e6 * inoise_total
  print vn_held_uv
  write noise8_held.raw
end

* far ends of paths 2 to 6 left floating, path 7 held in its dump
op
let vdd_v = v(vdda)
alter vhold2 dc = 0
alter vholdb2 dc = vdd_v
alter vhold3 dc = 0
alter vholdb3 dc = vdd_v
alter vhold4 dc = 0
alter vholdb4 dc = vdd_v
alter vhold5 dc = 0
alter vholdb5 dc = vdd_v
alter vhold6 dc = 0
alter vholdb6 dc = vdd_v
alter vrail_src dc = 1.8

* trimmed again, as the floating far ends move the current into s
op
let dc_before = i(vdc1)
set dc_before = "$&dc_before"
alter vrail_src dc = 1.801
op
let slope = (i(vdc1) - $dc_before) / 1e-3
let trim_dump_mv = -1000 * $dc_before / slope
let rail_trimmed = 1.8 + trim_dump_mv / 1000
print trim_dump_mv
alter vrail_src dc = rail_trimmed
op
let s_offset_dump_mv = 1000 * (v(s) - v(vcm))
let out1_dump_v = v(out1)
let out2_dump_v = v(out2)
print s_offset_dump_mv out1_dump_v out2_dump_v
set settled = 0
if abs(s_offset_dump_mv) < 1 & out1_dump_v > 0.5 & out1_dump_v < 1.3 & out2_dump_v > 0.5 & out2_dump_v < 1.3
  set settled = 1
end
noise v(out2) vrail_src dec 50 10k 1.5625meg 1
if $settled = 1
  let vn_dump_uv = 1e6 * inoise_total
  print vn_dump_uv
  write noise8_dump.raw
end
.endc
.end
