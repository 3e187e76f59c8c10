passives: integrator networks and one resistor unit at the corner, from their admittances
.include $ROOT/cells/integrator1.spice
.include $ROOT/cells/integrator2.spice

* r2 with its lead from out to mid, c1 from mid to s, each into a held node
vout1 out1 0 dc 0 ac 1
vmid1 mid1 0 dc 0
vs1 s1 0 dc 0
xnet1 out1 mid1 s1 0 integrator1_network
vdrive1 mid1b 0 dc 0 ac 1
vs1b s1b 0 dc 0
xnet1b 0 mid1b s1b 0 integrator1_network

* r3 from in to s2 and r4 with its lead from out to mid, then c2 from mid to s2
vin2 in2 0 dc 0 ac 1
vout2 out2 0 dc 0 ac 1
vmid2 mid2 0 dc 0
vs2 s2 0 dc 0
xnet2 in2 out2 mid2 s2 0 integrator2_network
vdrive2 mid2b 0 dc 0 ac 1
vs2b s2b 0 dc 0
xnet2b 0 0 mid2b s2b 0 integrator2_network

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
.endc
.end
