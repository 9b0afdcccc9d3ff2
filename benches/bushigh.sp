* Auctra test bus, integrator 2 from a pad at VDD

.include benches/lib/controller.sp
.include benches/lib/ibias.sp
.include benches/lib/fixture.sp
.include circuit/auctra.spice

* Hold the input 0.3 V below AG
Vsupply vsup 0 {vdd}
Vag agsrc 0 0.9
Vin vinsrc 0 0.6

* Show integrator 2 from 6 us on
Vtest1 test1 0 pwl(0 0 6u 0 6.002u {vdd})
Vtest0 test0 0 0

* Start the pad at VDD
.param pad_start = {vdd}

.include benches/lib/buspad.sp

.end
