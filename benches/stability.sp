* Auctra loop gain of each OTA in each phase

.include benches/lib/ibias.sp

* Build the filter's analog blocks with the network's phase pins brought out. The summing
* nodes have no DC path, so 1 GOhm from each output sets their DC level; it is open above
* 100 Hz, far below every crossover.
.subckt filter_core vdd vbn vsw vg1 inn1 vg2 inn2 vout p1 p1b p1e p1eb p2 p2b p2e p2eb ps psb pa pab
Vag agsrc 0 0.9
Rag agsrc ag 100
Rin ag vin 1k

* Feed IBIAS from the receiver's mirror on VDD, after the 0.5 Ohm supply resistance
xibias ibias vdd 0 ibias_source

* Place the analog blocks
xbias ibias ag vbn vbp vcn vcp vntri vptri vsw vdd 0 bias
xnet vin ag vg1 v1 vg2 vout p1 p1b p1e p1eb p2 p2b p2e p2eb ps psb pa pab vsw vdd 0 scnet
xota1 ag inn1 v1 vbn vbp vcn vcp vntri vptri vdd 0 ota
xota2 ag inn2 vout vbn vbp vcn vcp vntri vptri vdd 0 ota
xmux v1 vout 0 0 tbus vdd 0 testmux
xcbus tbus 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
Rdc1 v1 vg1 1g
Rdc2 vout vg2 1g
.ends filter_core

* Hold the clock in a phase
.subckt held_filter vsup frz1 frz2 vg1 inn1 vg2 inn2 vout
Rsupply vsup vdd 0.5
xcore vdd vbn vsw vg1 inn1 vg2 inn2 vout p1 p1b p1e p1eb p2 p2b p2e p2eb ps psb pa pab filter_core
xclk 0 frz1 frz2 0 p1 p1b p1e p1eb p2 p2b p2e p2eb ps psb pa pab vbn vsw vdd 0 clkgen
.ends held_filter

* Hold the network in the gap after P2 falls
* The clock generator can be frozen only in a phase, so every phase pin of the network is tied
* low and every complement high (the early ones at VSW), as they stand once P2 has fallen and before P1 rises.
.subckt gap_filter vsup vg1 inn1 vg2 inn2 vout
Rsupply vsup vdd 0.5
xcore vdd vbn vsw vg1 inn1 vg2 inn2 vout 0 vdd 0 vsw 0 vdd 0 vsw 0 vdd 0 vdd filter_core
.ends gap_filter

* Feed the supplies and the freeze levels
Vsupply vsup 0 {vdd}
Vhigh high 0 {vdd}

* Break each loop at its OTA's gate; the loop gain is -v(vg)/v(inn)
* Case 1, OTA1 integrating in P1
x1 vsup high 0 vg1_1 inn1_1 vg2_1 inn2_1 vout_1 held_filter
Vinj1 inn1_1 vg1_1 dc 0 ac 1
Vclose1 inn2_1 vg2_1 0
xcout1 vout_1 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Case 2, OTA1 holding in P2
x2 vsup 0 high vg1_2 inn1_2 vg2_2 inn2_2 vout_2 held_filter
Vinj2 inn1_2 vg1_2 dc 0 ac 1
Vclose2 inn2_2 vg2_2 0
xcout2 vout_2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Case 3, OTA2 integrating in P2
x3 vsup 0 high vg1_3 inn1_3 vg2_3 inn2_3 vout_3 held_filter
Vclose3 inn1_3 vg1_3 0
Vinj3 inn2_3 vg2_3 dc 0 ac 1
xcout3 vout_3 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Case 4, OTA2 holding in P1
x4 vsup high 0 vg1_4 inn1_4 vg2_4 inn2_4 vout_4 held_filter
Vclose4 inn1_4 vg1_4 0
Vinj4 inn2_4 vg2_4 dc 0 ac 1
xcout4 vout_4 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Case 5, OTA2 holding in P1 after the ADC has let go of VOUT
x5 vsup high 0 vg1_5 inn1_5 vg2_5 inn2_5 vout_5 held_filter
Vclose5 inn1_5 vg1_5 0
Vinj5 inn2_5 vg2_5 dc 0 ac 1

* Gap case, OTA2 in the gap after P2 falls, with the ADC released and C_H on VOUT
xgap vsup vg1_gap inn1_gap vg2_gap inn2_gap vout_gap gap_filter
Vclose_gap inn1_gap vg1_gap 0
Vinj_gap inn2_gap vg2_gap dc 0 ac 1

.control
op
ac dec 20 1k 10g

* Write the loop gain of each case
let loop1_re = real(-v(vg1_1) / v(inn1_1))
let loop1_im = imag(-v(vg1_1) / v(inn1_1))
let loop2_re = real(-v(vg1_2) / v(inn1_2))
let loop2_im = imag(-v(vg1_2) / v(inn1_2))
let loop3_re = real(-v(vg2_3) / v(inn2_3))
let loop3_im = imag(-v(vg2_3) / v(inn2_3))
let loop4_re = real(-v(vg2_4) / v(inn2_4))
let loop4_im = imag(-v(vg2_4) / v(inn2_4))
let loop5_re = real(-v(vg2_5) / v(inn2_5))
let loop5_im = imag(-v(vg2_5) / v(inn2_5))
let gap_re = real(-v(vg2_gap) / v(inn2_gap))
let gap_im = imag(-v(vg2_gap) / v(inn2_gap))
set wr_singlescale
set wr_vecnames
wrdata wave.txt loop1_re loop1_im loop2_re loop2_im loop3_re loop3_im loop4_re loop4_im loop5_re loop5_im gap_re gap_im
.endc

.end
