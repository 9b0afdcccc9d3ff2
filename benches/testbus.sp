* Auctra test bus in both integrator modes

.include benches/lib/controller.sp
.include benches/lib/ibias.sp
.include benches/lib/fixture.sp
.include circuit/auctra.spice

* Drive a moving 250 kHz input
Vsupply vsup 0 {vdd}
Vag agsrc 0 0.9
Vin vinsrc 0 sin(0.9 0.15 250k)

* Step the test code 01, 00, 10, 4 us each, then back to 00
Vtest1 test1 0 pwl(0 0 9u 0 9.002u {vdd} 13u {vdd} 13.002u 0)
Vtest0 test0 0 pwl(0 0 1u 0 1.002u {vdd} 5u {vdd} 5.002u 0)

.control
save v(xdut.p1) v(xdut.p2) v(xdut.v1) v(vout) v(tbus) v(sel1) v(sel2)
tran 0.5n 15u 0 2n

* Rename the vectors that the measurement reads; adding zero makes wrdata use the new names
let p1 = v(xdut.p1) + 0
let p2 = v(xdut.p2) + 0
let v1 = v(xdut.v1) + 0
let v2 = v(vout) + 0
let tbus = v(tbus) + 0
let sel1 = v(sel1) + 0
let sel2 = v(sel2) + 0
set wr_singlescale
set wr_vecnames
wrdata wave.txt p1 p2 v1 v2 tbus sel1 sel2
.endc

.end
