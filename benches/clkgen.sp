* Clock generator bench

* Supply through the package resistance
Vsupply supply 0 {vdd}
Rsupply supply VDD 0.5

* Bias the delay cells and the early drivers from the bias generator, fed with 10 uA and AG
Ibias 0 ibias 10u
Vground agsource 0 0.9
Rground agsource AG 100
Xbias ibias AG VBN vbp vcn vcp vntri vptri VSW VDD 0 bias

* Clock through 50 Ohm with 2 ns edges
Vclock clock_source 0 PULSE(0 {vdd} 0 2n 2n 98n 200n)
Rclock clock_source CLK 50

* Toggle STEP every 205 ns, so its edge walks through the clock period in 5 ns steps
Vstep step_source 0 PWL(0 0 2.403u 0 2.404u {vdd} 2.608u {vdd} 2.609u 0 2.813u 0 2.814u {vdd}
+ 3.018u {vdd} 3.019u 0 3.223u 0 3.224u {vdd} 3.428u {vdd} 3.429u 0 3.633u 0 3.634u {vdd}
+ 3.838u {vdd} 3.839u 0 4.043u 0 4.044u {vdd} 4.248u {vdd} 4.249u 0 4.453u 0 4.454u {vdd}
+ 4.658u {vdd} 4.659u 0 4.863u 0 4.864u {vdd} 5.068u {vdd} 5.069u 0 5.273u 0 5.274u {vdd}
+ 5.478u {vdd} 5.479u 0 5.683u 0 5.684u {vdd} 5.888u {vdd} 5.889u 0 6.093u 0 6.094u {vdd}
+ 6.298u {vdd} 6.299u 0 6.503u 0 6.504u {vdd} 6.708u {vdd} 6.709u 0 6.913u 0 6.914u {vdd}
+ 7.118u {vdd} 7.119u 0 7.323u 0 7.324u {vdd} 7.528u {vdd} 7.529u 0 7.733u 0 7.734u {vdd}
+ 7.938u {vdd} 7.939u 0 8.143u 0 8.144u {vdd} 8.348u {vdd} 8.349u 0 8.553u 0 8.554u {vdd}
+ 8.758u {vdd} 8.759u 0 8.963u 0 8.964u {vdd} 9.168u {vdd} 9.169u 0 9.373u 0 9.374u {vdd}
+ 9.578u {vdd} 9.579u 0 9.783u 0 9.784u {vdd} 9.988u {vdd} 9.989u 0 10.193u 0 10.194u {vdd}
+ 10.398u {vdd} 10.399u 0)
Rstep step_source STEP 100

* Freeze in P1 from a rising edge to a falling edge, then in P2 from a falling edge to a rising edge
Vfreeze1 freeze1_source 0 PWL(0 0 10.803u 0 10.804u {vdd} 11.903u {vdd} 11.904u 0)
Rfreeze1 freeze1_source FRZ1 100
Vfreeze2 freeze2_source 0 PWL(0 0 12.303u 0 12.304u {vdd} 13.403u {vdd} 13.404u 0)
Rfreeze2 freeze2_source FRZ2 100

* Clock generator
Xclkgen CLK FRZ1 FRZ2 STEP P1 P1B P1E P1EB P2 P2B P2E P2EB PS PSB PA PAB VBN VSW VDD 0 clkgen

* Load each phase with switch gates, W = 8 um and L = 4 um, about 0.2 pF over the swing
Xload_p1 0 P1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_p1b 0 P1B 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_p1e 0 P1E 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_p2 0 P2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_p2b 0 P2B 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_p2e 0 P2E 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Load each early complement with the network's four PMOS halves, W = 4 um and L = 0.35 um, and its wire
Xload_p1eb VSW P1EB VSW VSW sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xload_p2eb VSW P2EB VSW VSW sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cload_p1eb P1EB 0 8f
Cload_p2eb P2EB 0 8f
Xload_ps 0 PS 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_psb 0 PSB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_pa 0 PA 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_pab 0 PAB 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Time any overlap of PS and PA at 1 mV per ns, discharged in about 1 ns once it ends
Boverlap 0 overlap I = ((v(PS) > {vdd/2}) && (v(PA) > {vdd/2})) ? 1u : -1m*v(overlap)
Coverlap overlap 0 1p

* Half supply for the thresholds
Vhalf half 0 {vdd/2}

.control
set num_threads=1
save P1 P1E P1EB P2 P2E P2EB PS PA PSB PAB P1B P2B VSW overlap half vsupply#branch
* Cap the step at 0.2 ns, since a 20 ps print step alone would also cap it at 20 ps
tran 20p 13.8u 0 1n

* Set the thresholds
let vh = half[0]
let vlow = 0.2*vh
let vhigh = 1.8*vh

* Set the early phases' thresholds from VSW, their high level
meas tran vsw_mean avg v(VSW) from=0.4u to=2.4u
let vhe = 0.5*vsw_mean
let vlowe = 0.2*vhe
let vhighe = 1.8*vhe
echo "progress: transient done, measuring"

* Measure the gaps in two normal periods
meas tran gap12_a trig v(P1) val=$&vh fall=1 td=1.05u targ v(P2) val=$&vh rise=1 td=1.05u
meas tran gap21_a trig v(P2) val=$&vh fall=1 td=1.15u targ v(P1) val=$&vh rise=1 td=1.15u
meas tran gap12_b trig v(P1) val=$&vh fall=1 td=1.85u targ v(P2) val=$&vh rise=1 td=1.85u
meas tran gap21_b trig v(P2) val=$&vh fall=1 td=1.95u targ v(P1) val=$&vh rise=1 td=1.95u
let gaps = vector(4)
let gaps[0] = gap12_a
let gaps[1] = gap21_a
let gaps[2] = gap12_b
let gaps[3] = gap21_b
let gap_ns = 1e9*vecmin(gaps)
let gap_max_ns = 1e9*vecmax(gaps)

* Measure the early-phase advances and rise order
meas tran advance1_a trig v(P1E) val=$&vhe fall=1 td=1.05u targ v(P1) val=$&vh fall=1 td=1.05u
meas tran advance2_a trig v(P2E) val=$&vhe fall=1 td=1.15u targ v(P2) val=$&vh fall=1 td=1.15u
meas tran advance1_b trig v(P1E) val=$&vhe fall=1 td=1.85u targ v(P1) val=$&vh fall=1 td=1.85u
meas tran advance2_b trig v(P2E) val=$&vhe fall=1 td=1.95u targ v(P2) val=$&vh fall=1 td=1.95u
meas tran rise1_a trig v(P1E) val=$&vhe rise=1 td=1.15u targ v(P1) val=$&vh rise=1 td=1.15u
meas tran rise2_a trig v(P2E) val=$&vhe rise=1 td=1.05u targ v(P2) val=$&vh rise=1 td=1.05u
let advances = vector(4)
let advances[0] = advance1_a
let advances[1] = advance2_a
let advances[2] = advance1_b
let advances[3] = advance2_b
let advance_ns = 1e9*vecmin(advances)
let advance_max_ns = 1e9*vecmax(advances)
let rises = vector(2)
let rises[0] = rise1_a
let rises[1] = rise2_a
let early_rise_ns = 1e9*vecmin(rises)

* Measure the phase high times
meas tran high1_a trig v(P1) val=$&vh rise=1 td=1.15u targ v(P1) val=$&vh fall=1 td=1.15u
meas tran high2_a trig v(P2) val=$&vh rise=1 td=1.05u targ v(P2) val=$&vh fall=1 td=1.05u
meas tran high1_b trig v(P1) val=$&vh rise=1 td=1.95u targ v(P1) val=$&vh fall=1 td=1.95u
meas tran high2_b trig v(P2) val=$&vh rise=1 td=1.85u targ v(P2) val=$&vh fall=1 td=1.85u
let highs = vector(4)
let highs[0] = high1_a
let highs[1] = high2_a
let highs[2] = high1_b
let highs[3] = high2_b
let phase_ns = 1e9*vecmin(highs)

* Measure the slowest output edge, 10 to 90 percent
let edges = vector(24)
let index = 0
foreach node P1 P1B P2 P2B PS PSB PA PAB
  meas tran up_$node trig v($node) val=$&vlow rise=1 td=1.0u targ v($node) val=$&vhigh rise=1 td=1.0u
  meas tran down_$node trig v($node) val=$&vhigh fall=1 td=1.0u targ v($node) val=$&vlow fall=1 td=1.0u
  let edges[index] = up_$node
  let edges[index+1] = down_$node
  let index = index + 2
end
foreach node P1E P1EB P2E P2EB
  meas tran up_$node trig v($node) val=$&vlowe rise=1 td=1.0u targ v($node) val=$&vhighe rise=1 td=1.0u
  meas tran down_$node trig v($node) val=$&vhighe fall=1 td=1.0u targ v($node) val=$&vlowe fall=1 td=1.0u
  let edges[index] = up_$node
  let edges[index+1] = down_$node
  let index = index + 2
end
let edge_ns = 1e9*vecmax(edges)

* Measure the longest PS and PA overlap
meas tran overlap_peak max v(overlap) from=0.2u to=13.8u
let overlap_ns = 1e3*overlap_peak

* Check the swap of PS and PA, both samples in phase 2
* Compare with gt and lt, because ngspice reads < and > in a let as file redirections.
meas tran ps_normal find v(PS) at=2.35u
meas tran pa_normal find v(PA) at=2.35u
meas tran ps_swapped find v(PS) at=2.55u
meas tran pa_swapped find v(PA) at=2.55u
let swap_ok = (ps_normal gt vh) & (pa_normal lt vh) & (ps_swapped lt vh) & (pa_swapped gt vh)

* Check both freezes
meas tran freeze1_p1 min v(P1) from=10.85u to=11.9u
meas tran freeze1_p2 max v(P2) from=10.85u to=11.9u
meas tran freeze2_p2 min v(P2) from=12.35u to=13.4u
meas tran freeze2_p1 max v(P1) from=12.35u to=13.4u
meas tran freeze1_high trig v(P1) val=$&vh rise=1 td=10.75u targ v(P1) val=$&vh fall=1 td=10.75u
meas tran freeze2_high trig v(P2) val=$&vh rise=1 td=12.25u targ v(P2) val=$&vh fall=1 td=12.25u
let frz_ok = (freeze1_p1 gt vhigh) & (freeze1_p2 lt vlow) & (freeze2_p2 gt vhigh) & (freeze2_p1 lt vlow)
let freeze1_ns = 1e9*freeze1_high
let freeze2_ns = 1e9*freeze2_high

* Measure the mean supply current over ten normal periods
meas tran supply_mean avg i(Vsupply) from=0.4u to=2.4u
let idd_ua = -1e6*supply_mean

echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "advance_ns = $&advance_ns"
echo "advance_max_ns = $&advance_max_ns"
echo "early_rise_ns = $&early_rise_ns"
echo "phase_ns = $&phase_ns"
echo "edge_ns = $&edge_ns"
echo "overlap_ns = $&overlap_ns"
echo "swap_ok = $&swap_ok"
echo "frz_ok = $&frz_ok"
echo "freeze1_ns = $&freeze1_ns"
echo "freeze2_ns = $&freeze2_ns"
echo "idd_ua = $&idd_ua"
echo "vsw_v = $&vsw_mean"
.endc

.end
