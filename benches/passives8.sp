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
.endc
.end
