* Class-AB OTA
* The structure follows the class-AB OTA with completely symmetric slew rate
* (Ultra-high current efficiency single-stage class-AB OTA with completely
* symmetric slew rate, Sections 3.1 and 3.2), turned over for an nfet_01v8_lvt
* input. I0, the quiescent current of each input device, is 10 uA: M9 carries
* twice the 5 uA of the bias generator's VBP diode.
* Finger counts in the comments are those that the layout draws.

.subckt ota INP INN OUT VBN VBP VCN VCP VNTRI VPTRI VDD VSS

* Split input pairs on the adaptive tail nodes X and Y (Section 3.1)
XM1A D1A INP X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two fingers, weak inversion at I0 for a low tail drop
XM1B D1B INP X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ recycles at the down-path fold
XM1AN D1AN INN Y VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of M1A
XM1BN D1BN INN Y VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of M1B, recycles at the pull-up fold

* Cascode the pair drains
* The summing node sees the pair's gate-drain overlap, so cascodes on VCN
* keep the mirror nodes, which follow VDD, off the input devices' drains.
XM2A G4 VCN D1A VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four fingers of 2.5, copied by the VCN replica
XM2B FB VCN D1B VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2AN G4N VCN D1AN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM2BN FU VCN D1BN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cross-coupled flipped voltage followers
* M1C follows INP onto Y and M1CN follows INN onto X, so each pair sees the
* whole input between gate and source and a large input drives one pair far
* past I0 while the other turns off (equations 4 and 5).
XM1C DY INP Y VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the pairs, sets their I0
XM1CN DX INN X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of M1C
XM9 N9 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ I0, twice the bias diode
XM10 DY VCP N9 VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ cascode for supply rejection
XM9N N9N VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of M9
XM10N DX VCP N9N VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ twin of M10
XM8 Y DY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt, short for a fast follower loop
XM8N X DX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of M8

* Pull-up nonlinear mirror, cascode on VPTRI (Section 3.2)
* VPTRI comes from one finger of this stack, so M4A sits at the replica's edge
* of saturation at every corner. A large M1A current lifts S4, M4A enters
* triode, and G4 falls further than a square law needs, so M4B delivers far
* more than twice the input current (equation 6).
XM4A S4 G4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ six fingers of 0.8, I0 plus the floor
XM4C G4 VPTRI S4 VDD sky130_fd_pr__pfet_01v8 w=48 l=0.2 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ six fingers of 8, weak inversion so M4A starts in saturation
XM4B1 FU G4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ mirror gain 2, first unit
XM4B2 FU G4 VDD VDD sky130_fd_pr__pfet_01v8 w=4.8 l=0.2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ mirror gain 2, second unit

* Keep a floor current in the pull-up mirror
* Set the floor to 6.25 uA, which matches the two outputs' quiescent currents
* at a pull-down gain of 1.5. At M3B's 1.375 the loop takes up the difference
* as input offset.
XMK NK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 2.5 uA per um of VBN density
XMKC G4 VCN NK VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ cascode for supply rejection

* Down-path input mirror, cascode on VCP
XM4AN S4N G4N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five fingers of 0.8, kept linear by VCP
XM4CN G4N VCP S4N VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ five fingers of 8, leaves M4AN well in saturation
XM4BN1 FB G4N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror gain 2, first unit
XM4BN2 FB G4N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror gain 2, second unit
XM7 G3 G4N FB VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ self-biased cascode, wide so FB keeps M4BN saturated at the sink peak

* Keep a floor current in the down-path mirror
XMKN NKN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA
XMKCN G4N VCN NKN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode for supply rejection

* Pull-down nonlinear mirror, cascode on VNTRI (Section 3.2)
* The pull-down path carries twice the input current into this mirror, so M3A
* is sized for twice I0 plus the floor against its one-finger replica, and it
* reaches its edge at the same input as M4A. M3B gives 1.375, lowered from 1.5
* to centre the settle bench's slew ratio on the extracted core.
XM3A S3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eight fingers of 0.5
XM3C G3 VNTRI S3 VSS sky130_fd_pr__nfet_01v8 w=96 l=0.5 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ eight fingers of 12, weak inversion so M3A starts in saturation
XM3B FN G3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 ad=1.595 as=1.595 pd=11.58 ps=11.58 $ eleven fingers of 0.5, mirror gain 1.375

* Self-biasing cascode output stage
* Each cascode gate sits on its own mirror gate, and the lvt cascode has the
* lower threshold, so the mirror output stays saturated and the cascode gate
* moves with the current instead of clamping it. Both are wide, because a
* narrow cascode starves its mirror output at the slew current.
XM6 OUT G4 FU VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.7 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ long for gain
XM5 OUT G3 FN VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends ota
