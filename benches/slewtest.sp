* Auctra slew test, full-scale output steps in mode 11

.include benches/lib/controller.sp
.include benches/lib/ibias.sp
.include benches/lib/fixture.sp
.include circuit/auctra.spice

* Hold the input 0.3 V above AG, as the tester does in the slew test
* Return VIN's source to ground. Stacked on agsrc it gave the same plateaus, but the run took
* three and a half times the CPU time, with three times the Newton iterations at each time point.
Vsupply vsup 0 {vdd}
Vag agsrc 0 0.9
Vin vinsrc 0 1.2

* Enter the slew test after 4.95 us of normal mode, both pins together
* STEP then rises near 6.2 us, falls near 12.6 us and rises again near 19 us, so the run ends
* just before that third edge and holds one falling and one rising step.
Vtest1 test1 0 pwl(0 0 4.95u 0 4.952u {vdd})
Vtest0 test0 0 pwl(0 0 4.95u 0 4.952u {vdd})

.control
save v(xdut.p2) v(vout) v(step)
tran 0.5n 18.95u 0 2n

* Rename the vectors that the measurement reads; adding zero makes wrdata use the new names
let p2 = v(xdut.p2) + 0
let vout = v(vout) + 0
let step = v(step) + 0
set wr_singlescale
set wr_vecnames
wrdata wave.txt p2 vout step
.endc

.end
