* Auctra test bus, integrator 1 from a pad at VSS

.include benches/lib/controller.sp
.include benches/lib/ibias.sp
.include benches/lib/fixture.sp
.include circuit/auctra.spice

* Hold the input 0.3 V above AG
Vsupply vsup 0 {vdd}
Vag agsrc 0 0.9
Vin vinsrc 0 1.2

* Show integrator 1 from 6 us on
Vtest1 test1 0 0
Vtest0 test0 0 pwl(0 0 6u 0 6.002u {vdd})

* Start the pad at VSS
.param pad_start = 0

.include benches/lib/buspad.sp

.end
