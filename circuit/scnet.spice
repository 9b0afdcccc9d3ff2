* Switch and MIM capacitor network
* The unit-capacitor lines are typed out by gen_scnet.py. Everything else is hand-written.

.subckt scnet VIN AG VG1 V1 VG2 V2 P1 P1B P1E P1EB P2 P2B P2E P2EB PS PSB PA PAB VSW VDD VSS

* Input branch, signal side
XNINPUT_VIN VIN PS input_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ W/L 30, gate under 1.6 kOhm at ss_cold
XPINPUT_VIN VIN PSB input_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries 0.9 to 1.2 V where the NMOS is off
XNINPUT_AG AG PA input_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same gate as the VIN side
XPINPUT_AG AG PAB input_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same gate as the VIN side

* Input branch, summing side
* Use native 3.3 V NMOS (nfet_03v3_nvt) for every switch on AG or a summing node. At ss_cold an
* lvt NMOS at 0.9 V with its gate at 1.7 V has 56 kOhm for W/L 6.7 and is off above 1 V, so
* a top plate pushed above AG could not pass its charge within a phase. The native device is
* off with its gate at VSS, and at W = 4 um with its gate on VSW it has 0.5 to 1.3 kOhm at AG.
* Leave the early switches without dummies. Half-size dummies that turned on after their
* switches cost 17 dB of supply rejection, because the native switches' channel charge does not
* split evenly at turn-off.
* Drive every early switch from P1E, P2E and their complements, which swing from VSS to VSW.
* VSW does not follow VDD, so neither the channels' charge at turn-off nor the gates' kick
* carries the supply into the summing nodes, whatever the switch sizes.
* Make each summing-node switch a transmission gate. The native NMOS carries a top plate that
* sits below AG and the lvt PMOS one that sits above it, so a step of either sign reaches the
* summing node through 1.1 to 1.7 kOhm from 0.6 to 1.4 V at every corner. The PMOS sits in a
* well on VSW, so its junctions do not couple VDD into the summing node either.
XNINPUT_TOP_AG input_top P2E AG VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, under 1.4 kOhm at AG from VSW at every corner
XNINPUT_SUM VG1 P1E input_top VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native half, carries a top plate below AG
XPINPUT_SUM VG1 P1EB input_top VSW sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt half, carries a top plate above AG

* Feedback branch, signal side
XNFEEDBACK_V2 V2 P1 feedback_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ W/L 30, gate under 1.6 kOhm at ss_cold
XPFEEDBACK_V2 V2 P1B feedback_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries 0.9 to 1.2 V where the NMOS is off
XNFEEDBACK_AG AG P2 feedback_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same gate as the V2 side
XPFEEDBACK_AG AG P2B feedback_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same gate as the V2 side

* Feedback branch, summing side
XNFEEDBACK_SUM VG1 P1E feedback_top VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native half, carries a top plate below AG
XPFEEDBACK_SUM VG1 P1EB feedback_top VSW sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt half, carries a top plate above AG
XNFEEDBACK_TOP_AG feedback_top P2E AG VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, under 1.4 kOhm at AG from VSW at every corner

* Coupling branch, signal side
XNCOUPLING_V1 V1 P1 coupling_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ W/L 30, gate under 1.6 kOhm at ss_cold
XPCOUPLING_V1 V1 P1B coupling_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries 0.9 to 1.2 V where the NMOS is off
XNCOUPLING_AG AG P2 coupling_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same gate as the V1 side
XPCOUPLING_AG AG P2B coupling_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same gate as the V1 side

* Coupling branch, summing side
XNCOUPLING_TOP_AG coupling_top P1E AG VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, under 1.4 kOhm at AG from VSW at every corner
XNCOUPLING_SUM VG2 P2E coupling_top VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native half, carries a top plate below AG
XPCOUPLING_SUM VG2 P2EB coupling_top VSW sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt half, carries a top plate above AG

* Damping branch, signal side
XNDAMPING_V2 V2 P2 damping_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ W/L 30, gate under 1.6 kOhm at ss_cold
XPDAMPING_V2 V2 P2B damping_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ carries 0.9 to 1.2 V where the NMOS is off
XNDAMPING_AG AG P1 damping_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ same gate as the V2 side
XPDAMPING_AG AG P1B damping_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same gate as the V2 side

* Damping branch, summing side
XNDAMPING_SUM VG2 P2E damping_top VSS sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ native half, carries a top plate below AG
XPDAMPING_SUM VG2 P2EB damping_top VSW sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt half, carries a top plate above AG
XNDAMPING_TOP_AG damping_top P1E AG VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ native, under 1.4 kOhm at AG from VSW at every corner

* Hold load switch
* The ADC releases V2 when it samples at the fall of P2, and OTA2 alone, with
* the network's switches open, is not stable into the few hundred fF that are
* left. C_H therefore holds 2 pF on V2 from just after that fall until P2 rises
* again, through both non-overlap gaps and P1, so P2 settling is untouched.
XNHOLD_V2 V2 HOLD hold_bottom VSS sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so C_H still loads OTA2 above its crossover at ss_cold
XPHOLD_V2 V2 HOLDB hold_bottom VDD sky130_fd_pr__pfet_01v8_lvt W=24 L=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ carries 0.9 to 1.2 V where the NMOS is off

* Delay the fall of P2 for the hold phase
* Join C_H 2 to 3 ns after P2 falls, once the ADC's switch is off, because
* charge shared with C_H while the ADC still samples moves the sample.
XNLATE1 p2_late_bar P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XPLATE1 p2_late_bar P2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XNLATE2 p2_late p2_late_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay
XPLATE2 p2_late p2_late_bar VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, sets the delay

* Make the hold phase, low in P2 and until the late copy of P2 has fallen
XNHOLD_P2 HOLD P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drops HOLD as soon as P2 rises
XNHOLD_LATE HOLD p2_late VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XPHOLD_P2 hold_stack P2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair into the switch gate
XPHOLD_LATE HOLD p2_late hold_stack VDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ series pair into the switch gate
XNHOLDB HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 24 um PMOS gate
XPHOLDB HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ twice the nfet for equal edges
CwHOLD HOLD VSS 2f $ 20 um of met1
CwHOLDB HOLDB VSS 2f $ 20 um of met1

* Unit capacitors, generated
* C_in, 5 units
XCINPUT_1 input_top input_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCINPUT_2 input_top input_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCINPUT_3 input_top input_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCINPUT_4 input_top input_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCINPUT_5 input_top input_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
* C_fb, 5 units
XCFEEDBACK_1 feedback_top feedback_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCFEEDBACK_2 feedback_top feedback_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCFEEDBACK_3 feedback_top feedback_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCFEEDBACK_4 feedback_top feedback_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCFEEDBACK_5 feedback_top feedback_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
* C_c, 5 units
XCCOUPLING_1 coupling_top coupling_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCCOUPLING_2 coupling_top coupling_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCCOUPLING_3 coupling_top coupling_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCCOUPLING_4 coupling_top coupling_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCCOUPLING_5 coupling_top coupling_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
* C_d, 5 units
XCDAMPING_1 damping_top damping_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCDAMPING_2 damping_top damping_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCDAMPING_3 damping_top damping_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCDAMPING_4 damping_top damping_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCDAMPING_5 damping_top damping_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
* C_A, 23 units
XCA_1 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_2 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_3 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_4 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_5 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_6 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_7 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_8 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_9 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_10 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_11 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_12 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_13 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_14 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_15 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_16 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_17 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_18 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_19 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_20 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_21 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_22 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCA_23 VG1 V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
* C_B, 9 units
XCB_1 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCB_2 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCB_3 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCB_4 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCB_5 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCB_6 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCB_7 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCB_8 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCB_9 VG2 V2 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
* C_L1, 44 units
XCL1_1 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_2 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_3 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_4 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_5 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_6 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_7 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_8 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_9 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_10 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_11 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_12 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_13 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_14 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_15 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_16 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_17 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_18 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_19 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_20 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_21 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_22 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_23 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_24 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_25 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_26 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_27 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_28 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_29 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_30 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_31 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_32 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_33 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_34 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_35 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_36 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_37 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_38 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_39 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_40 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_41 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_42 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_43 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCL1_44 VSS V1 sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
* C_H, 20 units
XCH_1 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_2 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_3 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_4 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_5 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_6 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_7 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_8 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_9 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_10 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_11 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_12 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_13 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_14 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_15 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_16 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_17 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_18 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_19 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
XCH_20 VSS hold_bottom sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 $ 0.1 pF unit
* End of unit capacitors

* Wire loads, about 0.1 fF/um
* Keep the summing nodes and top plates short, because every fF there lowers the loop's feedback factor.
CwVG1 VG1 VSS 3f $ 30 um met2, summing node kept short
CwVG2 VG2 VSS 3f $ 30 um met2, summing node kept short
Cwinput_top input_top VSS 2.5f $ 25 um met2, top plate kept short
Cwfeedback_top feedback_top VSS 2.5f $ 25 um met2, top plate kept short
Cwcoupling_top coupling_top VSS 2.5f $ 25 um met2, top plate kept short
Cwdamping_top damping_top VSS 2.5f $ 25 um met2, top plate kept short
Cwinput_bottom input_bottom VSS 6f $ 60 um met1
Cwfeedback_bottom feedback_bottom VSS 6f $ 60 um met1
Cwcoupling_bottom coupling_bottom VSS 6f $ 60 um met1
Cwdamping_bottom damping_bottom VSS 6f $ 60 um met1
Cwhold_bottom hold_bottom VSS 8f $ 80 um met1
CwV1 V1 VSS 20f $ 200 um met2, OTA1 to its branches and the mux
CwV2 V2 VSS 25f $ 250 um met2, OTA2 to its branches, the mux and VOUT
CwAG AG VSS 40f $ 400 um met2, across the array
CwVIN VIN VSS 10f $ 100 um met2
CwP1 P1 VSS 15f $ 150 um met1 phase line
CwP1B P1B VSS 15f $ 150 um met1 phase line
CwP1E P1E VSS 15f $ 150 um met1 phase line
CwP2 P2 VSS 15f $ 150 um met1 phase line
CwP2B P2B VSS 15f $ 150 um met1 phase line
CwP2E P2E VSS 15f $ 150 um met1 phase line
CwP1EB P1EB VSS 8f $ 80 um met1 phase line, summing-node gates only
CwP2EB P2EB VSS 8f $ 80 um met1 phase line, summing-node gates only
CwVSW VSW VSS 10f $ 100 um met1 well tie
CwPS PS VSS 8f $ 80 um met1 phase line
CwPSB PSB VSS 8f $ 80 um met1 phase line
CwPA PA VSS 8f $ 80 um met1 phase line
CwPAB PAB VSS 8f $ 80 um met1 phase line

.ends scnet
