* Cascode bias generator
* Every branch is a copy of IBIAS and no branch feeds its own source, so the
* generator has no zero-current state while IBIAS flows.

.subckt bias IBIAS AG VBN VBP VCN VCP VNTRI VPTRI VSW VDD VSS

* Take IBIAS into one diode
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, one Vgs keeps the pin low for the receiver's PMOS source

* Make VBP
XMN1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the OTA's I0 source

* Return VBN through a second diode
* VBN is a copy of the pin's current, so noise on the pin reaches the OTAs and
* the clock generator only through two decoupled mirrors.
XMP6 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMN6 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA per um, the density of every VBN source

* Make YR, a replica of the OTA's tail Y
* Y stands one follower Vgs under INP, which is AG in the filter, and YR is
* one finger of the follower at the follower's current density in the same
* flipped follower, so both levels move alike with process and temperature.
* The VCN and VNTRI branches return their current through YR, and the shunt
* takes it, as M8 takes the pairs' tail current in the OTA.
XMP8 N8 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA, half of M9
XMP8C DYR VCP N8 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ half of M10
XMN8F DYR AG YR VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of M1C at 0.5 uA per um
XMN8S YR DYR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of M8 at M8's 3.75 uA per um, 7.5 uA

* Make VCN from one cascode finger over a triode level device on YR
* The pair's drain must sit between its tail Y and the mirror gate above it.
* The triode device stands on YR, so the pair drains follow the tail and only
* the triode drop lies between them. XMP2 sits near the edge of saturation at
* ss, 1.7 V, 85 C (VCN 0.29 V under VDD), and the shorter triode device on the
* low-impedance YR makes the VCN node stiffer than the 12 um device on VSS
* did, so VCN takes 29 instead of 41 percent of the supply ripple there.
XMP2 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA, one cascode finger's share of I0
XMN2C VCN VCN N2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of M2A at its current
XMN2A N2 VCN YR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ puts the pair drains about 0.35 V over the tail at tt, headroom for a sinking input device

* Make VCP for the follower cascodes
XMN3 N3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMN3C VCP VCN N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XMP3C VCP VCP S3R VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMP3A S3R VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow, puts M4AN well into saturation

* Make VPTRI from six fingers of the nonlinear mirrors
* Both mirrors rest at I0 plus the 3.5 uA floor, 0.708 uA a finger, and the
* replica carries six fingers' share, so M4A and M4AN sit at the replica's
* edge of saturation at every corner. A replica error moves both mirrors alike.
XMN4 N4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=1 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ 4.25 uA, six fingers' share
XMN4C VPTRI VCN N4 VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ cascode
XMP4C VPTRI VPTRI S4R VDD sky130_fd_pr__pfet_01v8 w=42 l=0.25 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ six fingers of M4C
XMP4A S4R VPTRI VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ six fingers of M4A

* Make VNTRI, the triode limit of both nonlinear mirrors
* The pull-down mirror gate G4N cannot fall below its floor, the tail Y plus
* the drop of M2AN and M1AN in triode, 0.07 to 0.17 V over Y across the
* corners. One finger of the mirror-gate clamp stands on a short lvt device in
* triode on YR, so the clamp and the floor move together with the tail. The
* clamp on VSS drifted 0.1 V under the floor at ff, -40 C.
XMP5 N5 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XMP5C VNTRI VCP N5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XMN5C VNTRI VNTRI S5R VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of MD
XMN5A S5R VNTRI YR VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamp onset 0.18 V over YR at tt, so G4 stops about 0.1 V over Y at full clamp current

* Make VSW, the early switches' gate level
* The early switches are native NMOS on AG or a summing node, and a channel charge
* that followed VDD would reach the integrators as supply ripple. VSW stands one
* native diode's Vgs over AG, fed from a long VDD-referenced source, so the
* switches' overdrive at AG is the diode's own and VSW moves with VDD only by the
* source's output conductance. The diode's current returns through AG.
XMP7 VSW VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 10 uA, long for a high output resistance
XMN7 VSW VSW AG VSS sky130_fd_pr__nfet_03v3_nvt w=1.5 l=0.9 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same device and body as the switches, about 0.4 V of overdrive at 10 uA
XCSW1 VSW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, holds VSW through the phase edges
XCSW2 VSW VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF

* Decouple each line to its own rail
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCCP VCP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCPT VPTRI VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF
XCNT VNTRI VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF

* Estimate wire loads on met1 at 0.1 fF/um, out to two OTAs
CwBN VBN VSS 20f $ 200 um
CwBP VBP VSS 20f $ 200 um
CwCN VCN VSS 20f $ 200 um
CwCP VCP VSS 20f $ 200 um
CwNT VNTRI VSS 20f $ 200 um
CwPT VPTRI VSS 20f $ 200 um
CwSW VSW VSS 30f $ 300 um, to the clock generator and the network's wells

.ends bias
