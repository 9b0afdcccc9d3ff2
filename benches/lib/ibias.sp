* Receiver bias-current source

* Mirror a 10 uA reference from VDD, as the receiver's PMOS source would
* The reference sink is the bench's own; only the mirror reaches the pin.
.subckt ibias_source OUT VDD VSS
Iref ref VSS 10u
XMREF ref ref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so the mirror holds 10 uA over the pin's range
XMOUT OUT ref VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twin of the reference
.ends ibias_source
