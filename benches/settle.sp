* Auctra integrator 2 settling and slew

.include benches/lib/ibias.sp

* Feed the supply, AG and the bias current
* Take the receiver's bias mirror from VDD after the 0.5 Ohm supply resistance.
Vsupply vsup 0 {vdd}
Rsupply vsup vdd 0.5
Vag agsrc 0 0.9
Rag agsrc ag 100
xibias ibias vdd 0 ibias_source

* Drive the clock, 5 MHz with 2 ns edges
Vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 98n 200n)
Rclk clksrc clk 50

* Freeze each measured P2 for 1.1 us to give the step a settled final value.
* FRZ2 rises 5 ns after a falling clock edge and falls 5 ns after a rising one, as the controller does.
Vfrz2 frz2src 0 pwl(0 0 2.305u 0 2.307u {vdd} 3.405u {vdd} 3.407u 0 5.505u 0 5.507u {vdd} 6.605u {vdd} 6.607u 0)
Rfrz2 frz2src frz2 50

* Build integrator 2 with V1 and its summing node held at AG
xbias ibias ag vbn vbp vcn vcp vntri vptri vsw vdd 0 bias
xclk clk 0 frz2 0 p1 p1b p1e p1eb p2 p2b p2e p2eb ps psb pa pab vbn vsw vdd 0 clkgen
xnet ag ag ag ag vg2 v2 p1 p1b p1e p1eb p2 p2b p2e p2eb ps psb pa pab vsw vdd 0 scnet
xota2 ag vg2 v2 vbn vbp vcn vcp vntri vptri vdd 0 ota
xmux ag v2 0 0 tbus vdd 0 testmux

* Load the ADC input with the specification's fixed 2 pF, and the bus pad
xcout v2 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xcbus tbus 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* Step the stimulus difference VA - VB: -0.25 V to hold -0.3 V, +1.15 V for the rising step,
* +0.25 V to hold +0.3 V, -1.15 V for the falling step. VA changes in P2 and VB in P1, while each is idle.
Va vasrc 0 pwl(0 0.775 2.15u 0.775 2.152u 1.475 2.8u 1.475 2.802u 1.025 5.35u 1.025 5.352u 0.325)
Ra vasrc va 1k
Vb vbsrc 0 pwl(0 1.025 2.25u 1.025 2.252u 0.325 3.45u 0.325 3.452u 0.775 5.45u 0.775 5.452u 1.475)
Rb vbsrc vb 1k

* Switch the 0.6 pF stimulus branch like a network branch
* Size each switch as its twin in the network, so the branch passes charge no faster or
* slower than C_c or C_d does.
xsan va p1 left 0 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xsap va p1b left vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsbn vb p2 left 0 sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xsbp vb p2b left vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
xsag right p1e ag 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsvg vg2 p2e right 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsvgp vg2 p2eb right vsw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcs1 right left sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs2 right left sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs3 right left sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs4 right left sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs5 right left sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xcs6 right left sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.control
save v(p2) v(frz2) v(v2)
tran 0.1n 6.8u 0 0.5n

* Rename the vectors that the measurement reads; adding zero makes wrdata use the new names
let p2 = v(p2) + 0
let frz2 = v(frz2) + 0
let v2 = v(v2) + 0
set wr_singlescale
set wr_vecnames
wrdata wave.txt p2 frz2 v2
.endc

.end
