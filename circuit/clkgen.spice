* Non-overlapping clock generator

.subckt clkgen CLK FRZ1 FRZ2 STEP P1 P1B P1E P1EB P2 P2B P2E P2EB PS PSB PA PAB VBN VSW VDD VSS

* Gate the clock with the freeze inputs
Xgate_clock_n clock_or_freeze_bar CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xgate_freeze1_n clock_or_freeze_bar FRZ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xgate_freeze1_p gate_stack FRZ1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the nfet
Xgate_clock_p clock_or_freeze_bar CLK gate_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the nfet
Xgated_a_n gated clock_or_freeze_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xgated_b_n gated FRZ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xgated_b_p gated_stack FRZ2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the nfet
Xgated_a_p gated clock_or_freeze_bar gated_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the nfet
Xgated_bar_n gated_bar gated VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xgated_bar_p gated_bar gated VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
Cwgated gated VSS 3f $ 30 um of met1 to both sides
Cwgated_bar gated_bar VSS 2f $ 20 um of met1

* Request phase 1 once phase 2 is released
Xrequest1_a_n request1 gated_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xrequest1_b_n request1 busy2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xrequest1_b_p request1_stack busy2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the nfet
Xrequest1_a_p request1 gated_bar request1_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the nfet
Xrequest1_bar_n request1_bar request1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xrequest1_bar_p request1_bar request1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* Drive early phase 1 and its complement from VSW
* Take the high level of both from VSW, not VDD, so the early switches' channel
* charge and gate kick do not follow the supply. The driver's input swings to
* VDD, which holds its PMOS off against the lower VSW.
Xp1e_n P1E request1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ns edge into 0.2 pF at ss_cold
Xp1e_p P1E request1_bar VSW VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider, for the lower drive from VSW
Xp1eb_n P1EB P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the summing gates' PMOS halves
Xp1eb_p P1EB P1E VSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ off while P1E sits at VSW

* Delay the fall of phase 1 behind the early phase
* Lead by 4.4 to 11 ns over the corners (6.6 ns at tt), so the early switches' kick has
* settled on V1 and V2 before the signal-side switches and the ADC open. With a lead under 2 ns
* the kick fell on the benches' sampling instant, 2 ns before P2 falls, at some mismatch draws,
* and the clock generator's supply-dependent delay then moved the sampled value with VDD.
Xlag1_p lag1 request1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast rise, no advance needed
Xlag1_n lag1 request1_bar lag1_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the tail sets the current
Xlag1_tail lag1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA, sets the advance
Cwlag1 lag1 VSS 1f $ 10 um of met1
Xlag1_cap lag1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the advance with the tail

* Sharpen the delayed request in two steps
Xlag1_bar_n lag1_bar lag1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xlag1_bar_p lag1_bar lag1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
Xlag1_sharp_n lag1_sharp lag1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xlag1_sharp_p lag1_sharp lag1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* Drive phase 1 and its complement together
* Keep P1 and P1B within one small inverter delay of each other. A transmission gate whose
* halves open apart kicks V2 just as the ADC samples it, which cost 16 dB of supply rejection.
Xp1_n P1 lag1_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives an input-branch phase through the steering gate too
Xp1_p P1 lag1_bar VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matches the nfet edge
Xp1b_n P1B lag1_sharp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ns edge into 0.2 pF at ss_cold
Xp1b_p P1B lag1_sharp VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the nfet edge

* Hold phase 2 off until phase 1 has been low for the gap
Xbusy1_p busy1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast rise ends phase 2 at once
Xbusy1_n busy1 P1B busy1_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the tail sets the current
Xbusy1_tail busy1_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.76 l=1 ad=0.2204 as=0.2204 pd=2.1 ps=2.1 $ 1.9 uA, sets the gap, wider than busy2 for the latch gate on busy1
Xbusy1_cap busy1 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the gap
Cwbusy1 busy1 VSS 2f $ 20 um of met1 to the far side

* Request phase 2 once phase 1 is released
Xrequest2_a_n request2 gated VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xrequest2_b_n request2 busy1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xrequest2_b_p request2_stack busy1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the nfet
Xrequest2_a_p request2 gated request2_stack VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series pair, three times the nfet
Xrequest2_bar_n request2_bar request2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xrequest2_bar_p request2_bar request2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* Drive early phase 2 and its complement from VSW
* Take the high level of both from VSW, not VDD, so the early switches' channel
* charge and gate kick do not follow the supply. The driver's input swings to
* VDD, which holds its PMOS off against the lower VSW.
Xp2e_n P2E request2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ns edge into 0.2 pF at ss_cold
Xp2e_p P2E request2_bar VSW VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider, for the lower drive from VSW
Xp2eb_n P2EB P2E VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the summing gates' PMOS halves
Xp2eb_p P2EB P2E VSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ off while P2E sits at VSW

* Delay the fall of phase 2 behind the early phase, as for phase 1
Xlag2_p lag2 request2_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast rise, no advance needed
Xlag2_n lag2 request2_bar lag2_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the tail sets the current
Xlag2_tail lag2_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ 2 uA, sets the advance
Cwlag2 lag2 VSS 1f $ 10 um of met1
Xlag2_cap lag2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the advance with the tail

* Sharpen the delayed request in two steps
Xlag2_bar_n lag2_bar lag2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xlag2_bar_p lag2_bar lag2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
Xlag2_sharp_n lag2_sharp lag2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xlag2_sharp_p lag2_sharp lag2_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges

* Drive phase 2 and its complement together
* Keep P2 and P2B within one small inverter delay of each other. A transmission gate whose
* halves open apart kicks V2 just as the ADC samples it, which cost 16 dB of supply rejection.
Xp2_n P2 lag2_bar VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives an input-branch phase through the steering gate too
Xp2_p P2 lag2_bar VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matches the nfet edge
Xp2b_n P2B lag2_sharp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ns edge into 0.2 pF at ss_cold
Xp2b_p P2B lag2_sharp VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the nfet edge

* Hold phase 1 off until phase 2 has been low for the gap
Xbusy2_p busy2 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast rise ends phase 1 at once
Xbusy2_n busy2 P2B busy2_tail VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only, the tail sets the current
Xbusy2_tail busy2_tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 1.6 uA, sets the gap
Xbusy2_cap busy2 VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, sets the gap
Cwbusy2 busy2 VSS 2f $ 20 um of met1 to the far side

* Open the step latch in the gap after phase 1
* The series nfets give the gate a high threshold, so the window closes while busy1 is still
* well above the threshold at which P2E can rise.
Xopen_a_n open_bar P1B open_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, raises the threshold
Xopen_b_n open_stack busy1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, raises the threshold
Xopen_a_p open_bar P1B VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ strong against the series nfets
Xopen_b_p open_bar busy1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ strong against the series nfets

* Latch STEP
* A low STEP reaches the store only down to the pass device's threshold, so the first inverter
* switches high and the weak keeper finishes the level.
Xstep_pass step_store open_bar STEP VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ low threshold passes a low STEP far enough
Xstep_bar_n step_bar step_store VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xstep_bar_p step_bar step_store VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ strong, raises the switching point
Xstep_keep_n step_store step_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xstep_keep_p step_store step_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
Xstep_held_n step_held step_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
Xstep_held_p step_held step_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
Cwstep STEP VSS 2f $ 20 um of met1 from the pin

* Steer the input-branch phases
Xsignal_from2_n P2 step_bar PS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns into 0.2 pF
Xsignal_from2_p P2 step_held PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
Xsignal_from1_n P1 step_held PS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns into 0.2 pF
Xsignal_from1_p P1 step_bar PS VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
Xground_from1_n P1 step_bar PA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns into 0.2 pF
Xground_from1_p P1 step_held PA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
Xground_from2_n P2 step_held PA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.2 ns into 0.2 pF
Xground_from2_p P2 step_bar PA VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches the nfet
Cwstep_held step_held VSS 2f $ 20 um of met1 to the steering gates
Cwstep_bar step_bar VSS 2f $ 20 um of met1 to the steering gates

* Drive the complements of the input-branch phases
Xpsb_n PSB PS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ns edge into 0.2 pF at ss_cold
Xpsb_p PSB PS VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the nfet edge
Xpab_n PAB PA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 ns edge into 0.2 pF at ss_cold
Xpab_p PAB PA VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ matches the nfet edge

.ends clkgen
