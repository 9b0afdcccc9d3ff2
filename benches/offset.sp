* Auctra output offset

.include benches/lib/controller.sp
.include benches/lib/ibias.sp
.include benches/lib/fixture.sp
.include circuit/auctra.spice

* Hold the input at AG in normal mode
Vsupply vsup 0 {vdd}
Vag agsrc 0 0.9
Vin vinsrc 0 0.9
Vtest1 test1 0 0
Vtest0 test0 0 0

.control
save v(xdut.p2) v(vout) v(ag)
tran 0.5n 9.5u 0 2n

* Rename the vectors that the measurement reads; adding zero makes wrdata use the new names
let p2 = v(xdut.p2) + 0
let vout = v(vout) + 0
let ag = v(ag) + 0
set wr_singlescale
set wr_vecnames
wrdata wave.txt p2 vout ag
.endc

.end
