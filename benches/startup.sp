* Auctra start-up from a supply ramp

.include benches/lib/controller.sp
.include benches/lib/ibias.sp
.include benches/lib/fixture.sp
.include circuit/auctra.spice

* Ramp the supply, AG and the input from 0 in 10 us
Vsupply vsup 0 pwl(0 0 10u {vdd})
Vag agsrc 0 pwl(0 0 10u 0.9)
Vin vinsrc 0 pwl(0 0 10u 0.9)
Vtest1 test1 0 0
Vtest0 test0 0 0

.control
save v(vsup) v(xdut.p2) i(vmeter) v(xdut.vbn) v(xdut.vsw) v(xdut.v1) v(vout) v(ag)

* Start every node at 0 V
tran 0.5n 35u 0 2n uic

* Rename the vectors that the measurement reads; adding zero makes wrdata use the new names
let vsupply = v(vsup) + 0
let p2 = v(xdut.p2) + 0
let idd = i(vmeter) + 0
let vbn = v(xdut.vbn) + 0
let vsw = v(xdut.vsw) + 0
let v1 = v(xdut.v1) + 0
let v2 = v(vout) + 0
let ag = v(ag) + 0
set wr_singlescale
set wr_vecnames
wrdata wave.txt vsupply p2 idd vbn vsw v1 v2 ag
.endc

.end
