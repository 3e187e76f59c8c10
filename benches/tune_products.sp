tune products: the loop's resistors and capacitors at the tuner's code, from their admittances
* tune.py places rin, c1, r3, c2 and r4 here, each from a driven node into a held one

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let rin_kohm = 1e-3 / real(i(vrin_end))
let r3_kohm = 1e-3 / real(i(vr3_end))
let r4_kohm = 1e-3 / real(i(vr4_end))
let c1_pf = 1e12 * imag(i(vc1_end)) / omega
let c2_pf = 1e12 * imag(i(vc2_end)) / omega
print rin_kohm r3_kohm r4_kohm c1_pf c2_pf
.endc
.end
