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

* Make VCN from one cascode finger over a triode level device
* The pair's drain must sit between its tail, which follows AG down by one
* input Vgs, and the mirror gate above it. The generator has no AG, so a long
* lvt device in triode sets that level and follows the tail's rise with
* temperature, where a copy of the input device would fall.
XMP2 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA, one cascode finger's share of I0
XMN2C VCN VCN N2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of M2A at its current
XMN2A N2 VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ puts the pair drains about 0.36 V over the tail, headroom for a sinking input device

* Make VCP for the follower cascodes
XMN3 N3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMN3C VCP VCN N3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XMP3C VCP VCP S3R VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.2 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMP3A S3R VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow, puts M4AN well into saturation

* Make VPTRI from six fingers of the nonlinear mirrors
* Both mirrors rest at I0 plus the 3.75 uA floor, 0.729 uA a finger, and the
* replica carries six fingers' share, so M4A and M4AN sit at the replica's
* edge of saturation at every corner. A replica error moves both mirrors alike.
XMN4 N4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.75 l=1 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 4.375 uA, six fingers' share
XMN4C VPTRI VCN N4 VSS sky130_fd_pr__nfet_01v8 w=1.75 l=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ cascode
XMP4C VPTRI VPTRI S4R VDD sky130_fd_pr__pfet_01v8 w=42 l=0.25 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ six fingers of M4C
XMP4A S4R VPTRI VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.25 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ six fingers of M4A

* Make VNTRI, the triode limit of both nonlinear mirrors
* One finger of the mirror-gate clamp sits on a long lvt device in triode, as
* in the VCN replica, so the clamp holds each mirror gate near the tail level
* plus the triode device's drop, which limits how deep M4A and M4AN go into
* triode.
XMP5 N5 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XMP5C VNTRI VCP N5 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XMN5C VNTRI VNTRI S5R VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of MD
XMN5A S5R VNTRI VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=6.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the clamp just above the pull-down floor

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
