* Auctra analog top

.subckt auctra VIN AG CLK IBIAS FRZ1 FRZ2 SEL1 SEL2 STEP VOUT TBUS VDD VSS

* Generate the bias lines
xbias IBIAS AG VBN VBP VCN VCP VNTRI VPTRI VSW VDD VSS bias

* Derive the clock phases
xclk CLK FRZ1 FRZ2 STEP P1 P1B P1E P1EB P2 P2B P2E P2EB PS PSB PA PAB VBN VSW VDD VSS clkgen

* Place the switches and capacitors
xnet VIN AG VG1 V1 VG2 VOUT P1 P1B P1E P1EB P2 P2B P2E P2EB PS PSB PA PAB VSW VDD VSS scnet

* Close both integrators
xota1 AG VG1 V1 VBN VBP VCN VCP VNTRI VPTRI VDD VSS ota
xota2 AG VG2 VOUT VBN VBP VCN VCP VNTRI VPTRI VDD VSS ota

* Drive the test bus
xmux V1 VOUT SEL1 SEL2 TBUS VDD VSS testmux

* Estimate top-level wires, met2 at 0.08 fF/um
Cwv1 V1 VSS 16f $ V1 to the mux, 200 um
Cwvout VOUT VSS 24f $ VOUT to the mux and the ADC edge, 300 um
Cwag AG VSS 32f $ AG across the network and both OTAs, 400 um
Cwvbn VBN VSS 16f $ to both OTAs and the clock generator, 200 um
Cwvbp VBP VSS 12f $ to both OTAs, 150 um
Cwvcn VCN VSS 12f $ to both OTAs, 150 um
Cwvcp VCP VSS 12f $ to both OTAs, 150 um
Cwvntri VNTRI VSS 12f $ to both OTAs, 150 um
Cwvptri VPTRI VSS 12f $ to both OTAs, 150 um
Cwvsw VSW VSS 16f $ to the clock generator and the network, 200 um

.ends auctra
