* Test bus from a pad that the tester left at a rail

* Drive the pad from the tester's pin until 6.5 us, then leave it floating
* The relay is the tester's, outside the filter. Releasing it just before the freeze keeps the
* pad at its rail, where the mux's leakage would otherwise pull it 30 mV in 7 us at ff_hot.
Vpad padsrc 0 {pad_start}
Spad padsrc tbus tester 0 tester_relay
Vtester tester 0 pwl(0 1 6.5u 1 6.502u 0)
.model tester_relay sw(vt=0.5 vh=0.1 ron=50 roff=1e12)

.control
save v(xdut.p1) v(xdut.p2) v(xdut.v1) v(vout) v(tbus) v(frz1) v(frz2) v(sel1) v(sel2)
tran 0.5n 9.3u 0 2n

* Rename the vectors that the measurement reads; adding zero makes wrdata use the new names
let p1 = v(xdut.p1) + 0
let p2 = v(xdut.p2) + 0
let v1 = v(xdut.v1) + 0
let v2 = v(vout) + 0
let tbus = v(tbus) + 0
let frz1 = v(frz1) + 0
let frz2 = v(frz2) + 0
let sel1 = v(sel1) + 0
let sel2 = v(sel2) + 0
set wr_singlescale
set wr_vecnames
wrdata wave.txt p1 p2 v1 v2 tbus frz1 frz2 sel1 sel2
.endc
