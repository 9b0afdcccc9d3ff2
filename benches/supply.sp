* Auctra supply current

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
save i(vmeter)
tran 0.5n 9u 0 2n

* Average over 20 clock periods after 5 us of settling
meas tran idd_avg avg i(vmeter) from=5u to=9u
let idd_ua = idd_avg * 1e6
echo "idd_ua = $&idd_ua"
.endc

.end
