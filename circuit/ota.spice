* Class-AB OTA
* The structure follows the class-AB OTA with completely symmetric slew rate
* (Ultra-high current efficiency single-stage class-AB OTA with completely
* symmetric slew rate, Sections 3.1 and 3.2), turned over for an nfet_01v8_lvt
* input. I0, the quiescent current of each input device, is 5 uA.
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
XM2A G4 VCN D1A VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ two fingers of 2.5, short, since a pair drain's capacitance costs the most margin
XM2B FB VCN D1B VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2AN G4N VCN D1AN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2BN FU VCN D1BN VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Cross-coupled flipped voltage followers
* M1C follows INP onto Y and M1CN follows INN onto X, so each pair sees the
* whole input between gate and source and a large input drives one pair far
* past I0 while the other turns off (equations 4 and 5).
XM1C DY INP Y VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to the pairs, sets their I0
XM1CN DX INN X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twin of M1C
XM9 N9 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I0 of 5 uA, a copy of the bias diode
XM10 DY VCP N9 VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ cascode for supply rejection
XM9N N9N VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twin of M9
XM10N DX VCP N9N VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98 $ twin of M10
XM8 Y DY VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shunt, short for a fast follower loop
XM8N X DX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of M8

* Pull-up nonlinear mirror, cascode on VPTRI (Section 3.2)
* VPTRI comes from four fingers of this stack at the same current per finger,
* so M4A rests at the replica's edge of saturation. A large M1A current lifts
* S4, M4A enters triode and G4 falls further than a square law needs, so the
* three copies of M4A deliver far more than three times the input current.
XM4A S4 G4 VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ twelve fingers of 0.8, I0 plus the floor
XM4C G4 VPTRI S4 VDD sky130_fd_pr__pfet_01v8 w=84 l=0.25 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ twelve fingers of 7, weak inversion so M4A rests in saturation
XM4B1 FU G4 VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ copy of M4A
XM4B2 FU G4 VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ copy of M4A
XM4B3 FU G4 VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ copy of M4A
XMK NK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 3.5 uA floor, so the mirror never turns off and its input pole stays high
XMKC G4 VCN NK VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ cascode for supply rejection

* Pull-down nonlinear mirror, a device-for-device copy of the pull-up mirror
* M1AN drives it as M1A drives the pull-up mirror, and M1B and M1BN each take
* their current from the other side's fold, so the sourced current is
* 3 N(I1A) - I1BN and the sunk current 3 N(I1AN) - I1B with the same mirror N.
XM4AN S4N G4N VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ twelve fingers of 0.8
XM4CN G4N VPTRI S4N VDD sky130_fd_pr__pfet_01v8 w=84 l=0.25 ad=24.36 as=24.36 pd=168.58 ps=168.58 $ twelve fingers of 7
XM4BN1 FB G4N VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ copy of M4AN
XM4BN2 FB G4N VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ copy of M4AN
XM4BN3 FB G4N VDD VDD sky130_fd_pr__pfet_01v8 w=9.6 l=0.25 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ copy of M4AN
XMKN NKN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ twin of MK
XMKCN G4N VCN NKN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ twin of MKC

* Clamp both mirror gates at one level
* With INP held, a large negative input pulls the pull-up tail X down with
* INN while the pull-down tail Y stays one Vgs under INP, so G4 could fall
* further than G4N ever can. MD and MDN hold both gates above VNTRI less one
* clamp Vgs, near the level at which Y stops G4N, so both mirrors top out at
* about the same current. VNTRI comes from one finger of this clamp over a
* triode level device on YR, a replica of Y in the bias generator, so the
* clamp moves with the floor. The pull-up pair, its tail X pulled low, sinks
* more than the pull-down pair at the same input, and the clamp takes the
* excess, so the clamp is short: G4 then falls less below G4N for it.
XMD VDD VNTRI G4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight fingers of 2.5, off at rest, short for a stiff clamp
XMDN VDD VNTRI G4N VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ twin of MD

* Self-biasing cascode output stage
* Each PMOS cascode gate sits on its own mirror gate, and the lvt cascode has
* the lower threshold, so the mirror output stays saturated and the cascode
* gate moves with the current instead of clamping it. M7 is M6's twin, so the
* two fold nodes FU and FB sit at one level.
XM6 OUT G4 FU VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four fingers of 6
XM7 G3 G4N FB VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twin of M6

* Unity NMOS mirror of two equal stacks
* M3C over M3A copies M5 over M3B with both gates on G3, so the two bottom
* devices see one drain voltage and the gain is one in saturation or triode.
XM3C G3 G3 S3 VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ four fingers of 6
XM3A S3 G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ eight fingers of 2.5, regular threshold for its matching
XM5 OUT G3 FN VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ copy of M3C
XM3B FN G3 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of M3A

.ends ota
