* Test-mode controller for ngspice

.subckt controller CLK RST_N TEST1 TEST0 FRZ1 FRZ2 SEL1 SEL2 STEP VDD VSS

* Sample the pins as logic
apins [CLK RST_N TEST1 TEST0] [clk_d rst_n_d test1_d test0_d] ctl_sample
.model ctl_sample adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n)

* Run the RTL in Icarus
* List both vectors MSB first, as pins_in and pins_out of auctra_ctrl_cosim. Set the output
* delay to 10 ps instead of the default 1 ns, so the buffers make the rest.
arun [clk_d rst_n_d test1_d test0_d] [frz1_d frz2_d sel1_d sel2_d step_d] ctl_rtl
.model ctl_rtl d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/ctrl.vvp"]

* Drive the buffer inputs
* Show an unknown output at mid-rail, so it can't pass as a valid low.
adrive [frz1_d frz2_d sel1_d sel2_d step_d] [frz1_a frz2_a sel1_a sel2_a step_a] ctl_drive
.model ctl_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* Buffer each output at transistor level
* Use buf_1, the kit's smallest buffer, to keep the device count of the whole-filter runs down
xbuf_frz1 frz1_a VSS VSS VDD VDD FRZ1 sky130_fd_sc_hd__buf_1
xbuf_frz2 frz2_a VSS VSS VDD VDD FRZ2 sky130_fd_sc_hd__buf_1
xbuf_sel1 sel1_a VSS VSS VDD VDD SEL1 sky130_fd_sc_hd__buf_1
xbuf_sel2 sel2_a VSS VSS VDD VDD SEL2 sky130_fd_sc_hd__buf_1
xbuf_step step_a VSS VSS VDD VDD STEP sky130_fd_sc_hd__buf_1

* Estimate the routes to the analog top, met2 at 0.08 fF/um
CwFRZ1 FRZ1 VSS 8f $ to the clock generator, 100 um
CwFRZ2 FRZ2 VSS 8f $ to the clock generator, 100 um
CwSEL1 SEL1 VSS 8f $ to the test-bus mux, 100 um
CwSEL2 SEL2 VSS 8f $ to the test-bus mux, 100 um
CwSTEP STEP VSS 8f $ to the clock generator, 100 um

.ends controller
