* Auctra gain at the 250 kHz corner

.include benches/lib/controller.sp
.include benches/lib/ibias.sp
.include benches/lib/fixture.sp
.include circuit/auctra.spice

* Drive the supply and input in normal mode
Vsupply vsup 0 {vdd}
Vag agsrc 0 0.9
Vin vinsrc 0 sin(0.9 0.15 250k)
Vtest1 test1 0 0
Vtest0 test0 0 0

.control
save v(xdut.p2) v(vout) v(vin)
tran 0.5n 9.5u 0 2n

* Rename the vectors that the measurement reads; adding zero makes wrdata use the new names
let p2 = v(xdut.p2) + 0
let vout = v(vout) + 0
let vin = v(vin) + 0
set wr_singlescale
set wr_vecnames
wrdata wave.txt p2 vout vin
.endc

.end
