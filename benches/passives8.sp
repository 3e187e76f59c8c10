passives8: the eight-path variant's integrator networks, their banks and one resistor unit at the corner and code, from their admittances
.include $ROOT/cells/integrator1_8.spice
.include $ROOT/cells/integrator2_8.spice
.include $ROOT/benches/sources.spice

vsupply vdda 0 {vdd}
xcode code0 code1 code2 code3 code4 0 static_code code={code}

* r2 with its lead from out to mid, c1 from mid to s, each into a held node
vout1 out1 0 dc 0.9 ac 1
vmid1 mid1 0 dc 0.9
vs1 s1 0 dc 0.9
xnet1 out1 mid1 s1 code0 code1 code2 code3 code4 vdda 0 integrator1_8_network
vout1b out1b 0 dc 0.9
vdrive1 mid1b 0 dc 0.9 ac 1
vs1b s1b 0 dc 0.9
xnet1b out1b mid1b s1b code0 code1 code2 code3 code4 vdda 0 integrator1_8_network

* r3 from in to s2 and r4 with its lead from out to mid, then c2 from mid to s2
vin2 in2 0 dc 0.9 ac 1
vout2 out2 0 dc 0.9 ac 1
vmid2 mid2 0 dc 0.9
vs2 s2 0 dc 0.9
xnet2 in2 out2 mid2 s2 code0 code1 code2 code3 code4 vdda 0 integrator2_8_network
vin2b in2b 0 dc 0.9
vout2b out2b 0 dc 0.9
vdrive2 mid2b 0 dc 0.9 ac 1
vs2b s2b 0 dc 0.9
xnet2b in2b out2b mid2b s2b code0 code1 code2 code3 code4 vdda 0 integrator2_8_network

* each bank alone, driven at its switch side and then at its top plates, the other side held
vbmid1 bmid1 0 dc 0.9 ac 1
vbs1 bs1 0 dc 0.9
xbank1 bs1 bmid1 code0 code1 code2 code3 code4 vdda 0 integrator1_8_bank
vbmid1b bmid1b 0 dc 0.9
vbs1b bs1b 0 dc 0.9 ac 1
xbank1b bs1b bmid1b code0 code1 code2 code3 code4 vdda 0 integrator1_8_bank
vbmid2 bmid2 0 dc 0.9 ac 1
vbs2 bs2 0 dc 0.9
xbank2 bs2 bmid2 code0 code1 code2 code3 code4 vdda 0 integrator2_8_bank
vbmid2b bmid2b 0 dc 0.9
vbs2b bs2b 0 dc 0.9 ac 1
xbank2b bs2b bmid2b code0 code1 code2 code3 code4 vdda 0 integrator2_8_bank

* one unit of the resistor array, and rin as its six units in series
vunit unit 0 dc 0 ac 1
vunit_end unit_end 0 dc 0
xunit unit unit_end 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
vrin rin 0 dc 0 ac 1
vrin_end rin_end 0 dc 0
xrin_0 rin rin_1 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_1 rin_1 rin_2 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_2 rin_2 rin_3 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_3 rin_3 rin_4 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_4 rin_4 rin_5 0 sky130_fd_pr__res_high_po w=5.73 l=28.0
xrin_5 rin_5 rin_end 0 sky130_fd_pr__res_high_po w=5.73 l=28.0

* each path's own rf, far end above s over its pin current, every window held open on vrefp
* for 27 ns, long after the chain has settled, once the comparators have taken bit 0 on one clock;
* rin and roff as drawn from the currents of their sources
xquant qrail qroff qp0 qp1 qp2 qp3 qp4 qp5 qp6 qp7 qn qn qn qn qn qn qn qn qcm qs qin2
+ qck qck qck qck qck qck qck qck qopen qopen qopen qopen qopen qopen qopen qopen
+ qclose qclose qclose qclose qclose qclose qclose qclose qclose qclose qclose qclose qclose qclose qclose qclose
+ qopen qopen qopen qopen qopen qopen qopen qopen qb0 qb1 qb2 qb3 qb4 qb5 qb6 qb7 vdda 0 quantizer8
vqrail qrail 0 1.8
vqroff qroff 0 0.3
vqcm qcm 0 0.9
vqs qs 0 0.9
vqin2 qin2 0 0.8
vqp0 qp0 0 1.5
vqp1 qp1 0 1.5
vqp2 qp2 0 1.5
vqp3 qp3 0 1.5
vqp4 qp4 0 1.5
vqp5 qp5 0 1.5
vqp6 qp6 0 1.5
vqp7 qp7 0 1.5
vqn qn 0 0.3
vqck qck 0 pulse(0 {vdd} 1n 50p 50p 1n 100n)
vqopen qopen 0 pwl(0 0 3n 0 3.05n {vdd})
vqclose qclose 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
cqb0 qb0 0 8f
cqb1 qb1 0 8f
cqb2 qb2 0 8f
cqb3 qb3 0 8f
cqb4 qb4 0 8f
cqb5 qb5 0 8f
cqb6 qb6 0 8f
cqb7 qb7 0 8f

.control
set num_threads=1
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let r2_kohm = 1e-3 / real(i(vmid1))
let clead1_pf = 1e12 * imag(i(vmid1)) / omega
let c1_pf = 1e12 * imag(i(vs1b)) / omega
let r3_kohm = 1e-3 / real(i(vs2))
let r4_kohm = 1e-3 / real(i(vmid2))
let clead2_pf = 1e12 * imag(i(vmid2)) / omega
let c2_pf = 1e12 * imag(i(vs2b)) / omega
let unit_kohm = 1e-3 / real(i(vunit_end))
let rin_kohm = 1e-3 / real(i(vrin_end))
print r2_kohm clead1_pf c1_pf r3_kohm r4_kohm clead2_pf c2_pf unit_kohm rin_kohm

* capacitance to ground at each internal node, whole network, for the model
let cmid1_ff = 1e15 * imag(-i(vdrive1) - i(vout1b) - i(vs1b)) / omega
let cmid2_ff = 1e15 * imag(-i(vdrive2) - i(vout2b) - i(vs2b)) / omega
print cmid1_ff cmid2_ff

* the banks' own share at their switch side and at their top plates
let bank_mid1_ff = 1e15 * imag(-i(vbmid1) - i(vbs1)) / omega
let bank_s1_ff = 1e15 * imag(-i(vbs1b) - i(vbmid1b)) / omega
let bank_mid2_ff = 1e15 * imag(-i(vbmid2) - i(vbs2)) / omega
let bank_s2_ff = 1e15 * imag(-i(vbs2b) - i(vbmid2b)) / omega
print bank_mid1_ff bank_s1_ff bank_mid2_ff bank_s2_ff

* each path's rf in kOhm at the end of the held windows, and its pin current, which shows the window open
tran 20p 30n 0 20p
let rf_end = length(time) - 1
let rf0_kohm = 1e-3 * (v(xquant.far0)[rf_end] - v(qs)[rf_end]) / -i(vqp0)[rf_end]
let rf1_kohm = 1e-3 * (v(xquant.far1)[rf_end] - v(qs)[rf_end]) / -i(vqp1)[rf_end]
let rf2_kohm = 1e-3 * (v(xquant.far2)[rf_end] - v(qs)[rf_end]) / -i(vqp2)[rf_end]
let rf3_kohm = 1e-3 * (v(xquant.far3)[rf_end] - v(qs)[rf_end]) / -i(vqp3)[rf_end]
let rf4_kohm = 1e-3 * (v(xquant.far4)[rf_end] - v(qs)[rf_end]) / -i(vqp4)[rf_end]
let rf5_kohm = 1e-3 * (v(xquant.far5)[rf_end] - v(qs)[rf_end]) / -i(vqp5)[rf_end]
let rf6_kohm = 1e-3 * (v(xquant.far6)[rf_end] - v(qs)[rf_end]) / -i(vqp6)[rf_end]
let rf7_kohm = 1e-3 * (v(xquant.far7)[rf_end] - v(qs)[rf_end]) / -i(vqp7)[rf_end]
print rf0_kohm rf1_kohm rf2_kohm rf3_kohm rf4_kohm rf5_kohm rf6_kohm rf7_kohm
let pin0_ua = -1e6 * i(vqp0)[rf_end]
let pin1_ua = -1e6 * i(vqp1)[rf_end]
let pin2_ua = -1e6 * i(vqp2)[rf_end]
let pin3_ua = -1e6 * i(vqp3)[rf_end]
let pin4_ua = -1e6 * i(vqp4)[rf_end]
let pin5_ua = -1e6 * i(vqp5)[rf_end]
let pin6_ua = -1e6 * i(vqp6)[rf_end]
let pin7_ua = -1e6 * i(vqp7)[rf_end]
print pin0_ua pin1_ua pin2_ua pin3_ua pin4_ua pin5_ua pin6_ua pin7_ua

* rin and roff as drawn, from the rail and roff sources into s held at vcm
let rin_cell_kohm = 1e-3 * (v(qrail)[rf_end] - v(qs)[rf_end]) / -i(vqrail)[rf_end]
let roff_cell_kohm = 1e-3 * (v(qs)[rf_end] - v(qroff)[rf_end]) / i(vqroff)[rf_end]
print rin_cell_kohm roff_cell_kohm
.endc
.end
