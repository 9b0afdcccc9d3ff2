* Test-bus mux

.subckt testmux V1 V2 SEL1 SEL2 TBUS VDD VSS

* Invert the selects
XPINVERT1 select1_bar SEL1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one PMOS gate only
XNINVERT1 select1_bar SEL1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
XPINVERT2 select2_bar SEL2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one PMOS gate only
XNINVERT2 select2_bar SEL2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width

* Integrator 1 to the bus
XNBUS1 V1 SEL1 bus VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate under 5 kOhm at ss_cold
XPBUS1 V1 select1_bar bus VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries 0.9 to 1.3 V, leaks 0.7 uA off at ff_hot with the pad at VDD

* Integrator 2 to the bus
XNBUS2 V2 SEL2 bus VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate under 5 kOhm at ss_cold
XPBUS2 V2 select2_bar bus VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries 0.9 to 1.3 V, leaks 0.7 uA off at ff_hot with the pad at VDD

* Limit the pad's charge current
* Feed the pad through a poly resistor, so that a pad left at a rail draws at most 150 uA from
* the node. Joined straight to the node, the pad pulls the OTA's summing node far past AG
* before the OTA can follow, and the off switches on that node then leak the held charge away.
XRBUS bus TBUS VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 10.9 kOhm at tt, 9.1 to 12.8 over the corners

* Wire loads, about 0.1 fF/um
CwV1 V1 VSS 2f $ 20 um met2 stub from the V1 route
CwV2 V2 VSS 2f $ 20 um met2 stub from the V2 route
Cwbus bus VSS 1f $ 10 um met1 to the resistor
CwTBUS TBUS VSS 5f $ 50 um met2 to the pad route, whose load the pad's 10 pF covers
CwSEL1 SEL1 VSS 5f $ 50 um met1 from the select buffer
CwSEL2 SEL2 VSS 5f $ 50 um met1 from the select buffer
Cwselect1_bar select1_bar VSS 1f $ 10 um met1
Cwselect2_bar select2_bar VSS 1f $ 10 um met1

.ends testmux
