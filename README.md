# Auctra

Auctra is a single-ended switched-capacitor biquad lowpass for a receiver baseband on SKY130. It has a 250 kHz Butterworth corner at a 5 MHz clock and unity passband gain, and it drives a 2 pF ADC sampling capacitor from the shared 1.8 V rail (1.7 to 1.9 V, -40 to 85 C). You supply the clock, a 10 uA bias current and the analog ground AG at 0.9 V.

```
            +--------------------- C_fb <-------------------------+
            |                                                     |
 VIN --C_in-+-[OTA1, C_A]-- V1 --C_c--+-[OTA2, C_B]--+-- V2 ------+--> VOUT (2 pF ADC)
                               |      +---- C_d <----+            |
                             C_L1                                 |
                               +------------- testmux ------------+--> TBUS (10 pF pad)
 CLK -> clkgen -> P1, P2, early phases      bias -> VBN VBP VCN VCP VNTRI VPTRI
 TEST[1:0], RST_N -> auctra_ctrl (SystemVerilog) -> FRZ1 FRZ2 SEL1 SEL2 STEP
```

Integrator 1 integrates in P1 and integrator 2 in P2, and the ADC samples VOUT at the falling edge of P2. Every capacitor is built from one 0.1 pF MIM unit, with counts 5 : 23 : 9 for the branch, C_A and C_B capacitors. Both integrators use the same class-AB OTA with an nfet_01v8_lvt input.

## Results

Every figure below comes from the CI run of commit 31c1340 (`make check`, which runs `signoff run signoff/auctra.toml` and `signoff run signoff/ota.toml`) over the corners tt, ss_hot, ss_cold and ff_hot, and eight mismatch samples at tt where a row asks for them. Both OTAs are the extraction of the drawn core (Magic, capacitance only, fingers merged), so every figure that passes through the OTA is extracted. The bias generator, clock generator, switch network and test-bus mux are schematics with junction areas and estimated wire loads. No figure comes from the model, which is not built yet. The filter's run ended SIGNOFF OPEN, with every row that misses on the open list, signoff/pending, and the drawn OTA's run ended SIGNOFF PASS.

| Row | Limit | Worst figure | Where | Status | Run |
|---|---|---|---|---|---|
| Gain at 20 kHz | -0.25 to 0.25 dB | -0.154 dB | ff_hot | met | CI, 31c1340 |
| Gain at 250 kHz | -3.35 to -2.65 dB | -3.170 dB | ff_hot | met | CI, 31c1340 |
| Gain at 500 kHz, at tt | -14 to -11 dB | -12.385 dB | tt | met | CI, 31c1340 |
| Gain at 500 kHz, every corner | -14 to -11 dB | -12.434 to -12.349 dB | all | met | CI, 31c1340 |
| Settling time, 0.6 V step into 1 mV | at most 80 ns | 32.95 ns | ss_hot | met | CI, 31c1340 |
| Tail against a 1 us frozen phase | at most 1 mV | 0.022 mV | ss_hot | met | CI, 31c1340 |
| Rising slew rate | at least 60 V/us | 67.9 V/us | ss_hot | met | CI, 31c1340 |
| Falling slew rate | at least 60 V/us | 78.1 V/us | ss_hot | met | CI, 31c1340 |
| Rising over falling slew rate | 0.8 to 1.25 | 0.870 to 1.022 | all | met | CI, 31c1340 |
| Same, under mismatch | 0.8 to 1.25 | 0.796 to 1.331, 2 outside | tt | missed, open | CI, 31c1340 |
| Supply ripple rejection | at least 40 dB | 42.87 dB | ss_cold | met | CI, 31c1340 |
| Same, under mismatch | at least 40 dB | 52.11 dB | tt sample 2 | met | CI, 31c1340 |
| Test-bus error | at most 2 mV | 0.075 mV | ff_hot | met | CI, 31c1340 |
| Shortest clock phase through the bus modes | at least 80 ns | 82.0 ns | ss_cold | met | CI, 31c1340 |
| Supply current | at most 300 uA | 226.7 uA | tt | met | CI, 31c1340 |
| Phase margin, each OTA in each phase | at least 60 deg | 67.4 deg | ff_hot | met | CI, 31c1340 |
| Phase margin, OTA2 after the ADC lets go | at least 60 deg | 68.8 deg | ff_hot | met | CI, 31c1340 |
| Start-up time | at most 20 us | 2.01 us | ss_cold | met | CI, 31c1340 |
| THD at 0.6 Vpp and 50 kHz (stretch) | at most -55 dB | -59.5 dB | ss_cold | met | CI, 31c1340 |
| Output offset (reported) | none | 9.0 to 19.4 mV | all | measured | CI, 31c1340 |
| Output offset spread (reported) | none | 9.8 mV sigma | tt | measured | CI, 31c1340 |
| OTA gain | at least 60 dB | 60.28 dB | ss_hot | met | CI, 31c1340 |
| OTA Gm | at least 0.7 mS | 1.156 mS | ss_hot | met | CI, 31c1340 |
| OTA supply rejection at 100 kHz | at least 60 dB | 62.2 dB | ff_hot | met | CI, 31c1340 |
| OTA current at 0.3 V of input, up and down | at least 200 uA | 320.7 and 390.9 uA | ss_hot | met | CI, 31c1340 |
| OTA current at 0.1 V of input, up and down | at least 150 uA | 182.3 and 169.9 uA | ss_hot, ss_cold | met | CI, 31c1340 |
| OTA current at 0.4 V of input, up and down | at least 300 uA | 336.9 and 402.3 uA | ss_hot | met | CI, 31c1340 |
| OTA current still rising at 0.4 V, up and down | at least 0 uA over the last 50 mV | 0.73 and 4.64 uA | ss_cold, ss_hot | met | CI, 31c1340 |
| OTA up over down current at 0.1 V and 0.4 V | 0.8 to 1.25 | 0.778 to 1.525 | all | missed, open | CI, 31c1340 |
| Same, under mismatch | 0.8 to 1.25 | 0.775 to 2.129, 9 of 16 outside | tt | missed, open | CI, 31c1340 |
| OTA phase margin, switches as resistors | at least 60 deg | 62.4 deg | ff_hot | met | CI, 31c1340 |
| IBIAS headroom to VDD | at least 0.4 V | 0.935 V | ss_cold | met | CI, 31c1340 |
| Clock non-overlap gap | 5 to 15 ns | 7.04 to 13.29 ns | ff_hot, ss_cold | met | CI, 31c1340 |
| Early-phase advance | at least 1 ns | 1.36 ns | ff_hot | met | CI, 31c1340 |
| PS and PA overlap | at most 0 ns | 0 ns | all | met | CI, 31c1340 |

The settle bench lowers the feedback factor from 0.68 to 0.53 with its 0.6 pF stimulus branch, so its settling and slew figures are conservative. The OTA rows hold one OTA with its output at AG and a DC input, so their currents are static, while the settle bench's slew ratio holds at every corner. The model and the controller's own testbench and reset test are not built yet, so their rows are not measured. The controller's flow rows come from a run outside CI, in the table of the controller flow below.

### Drawn OTA core

| Check | Result | Run |
|---|---|---|
| DRC, KLayout and Magic | no errors | CI, 31c1340 |
| LVS against circuit/ota.spice | match | CI, 31c1340 |
| Area | 1895 um2 (27.25 by 69.54 um) | CI, 31c1340 |
| Open-loop gain, extracted | at least 60.28 dB (ss_hot) | CI, 31c1340 |
| Planted layout fault (an input gate on the wrong net) | caught by LVS | CI, 31c1340 |

![Drawn OTA core](doc/ota_layout.png)

### Controller flow

flow/run.sh takes rtl/auctra_ctrl.sv through the kit's OpenROAD flow scripts for sky130hd, with the constraints of flow/constraint.sdc (a 200 ns clock and 5% derates, early and late, on cells and nets). The flow repairs timing at the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty views with 0.2 ns of hold margin, and sizes the die for 30% utilisation by the synthesised cells. The script then times the routed database at both corners with the flow's extracted parasitics and adds up the detailed router's DRC markers, the antenna violations, the slew and capacitance violations and the items of the kit's KLayout DRC deck on the GDS. You run it with `make flow`, and `signoff run` runs it as the bench flow. Everything that it writes goes under build/flow.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Worst setup slack, both corners | at least 0 ns | 57.529 ns (slow) | make flow, d784252 |
| Worst hold slack, both corners | at least 0 ns | 0.210 ns (fast) | make flow, d784252 |
| Routing, antenna, electrical and DRC violations | at most 0 | 0 | make flow, d784252 |
| Cells, without fill and taps | none | 105 (28 registers, 14 repair buffers, 6 in the clock tree), 1295 um2 | make flow, d784252 |
| Die | none | 64.27 by 64.27 um, with cells and taps on 40% of the core | make flow, d784252 |
| CPU time of the whole run | none | 98 s, one thread | make flow, d784252 |

## Blocks

| Block | File | Ports |
|---|---|---|
| OTA, two copies | circuit/ota.spice | INP INN OUT VBN VBP VCN VCP VNTRI VPTRI VDD VSS |
| Cascode bias generator | circuit/bias.spice | IBIAS VBN VBP VCN VCP VNTRI VPTRI VDD VSS |
| Non-overlapping clock generator | circuit/clkgen.spice | CLK FRZ1 FRZ2 STEP P1 P1B P1E P2 P2B P2E PS PSB PA PAB VBN VDD VSS |
| Switch and MIM capacitor network | circuit/scnet.spice | VIN AG VG1 V1 VG2 V2 P1 P1B P1E P2 P2B P2E PS PSB PA PAB VDD VSS |
| OTA core layout | layout/ota.py | draws build/layout/ota.gds, with every port labelled on metal |
| Test-bus mux | circuit/testmux.spice | V1 V2 SEL1 SEL2 TBUS VDD VSS |
| Analog top | circuit/auctra.spice | VIN AG CLK IBIAS FRZ1 FRZ2 SEL1 SEL2 STEP VOUT TBUS VDD VSS |
| Test-mode controller | rtl/auctra_ctrl.sv | clk rst_n test[1:0] frz1 frz2 sel1 sel2 step |

The clock generator takes VBN for its current-starved delay cells. The network makes its own hold phase for C_H from P2, so C_H (2 pF) loads V2 from about 2 ns after P2 falls, once the ADC has sampled, until P2 rises again. C_L1 is 4.4 pF. The early switches on AG and the summing nodes have no dummies. The unit capacitors of the network are typed out by circuit/gen_scnet.py, which rewrites only the marked section of circuit/scnet.spice. layout/merge.py writes the merged extraction that the benches simulate. Every other line of the circuit files is written by hand.

## Test modes

| TEST | Mode | What changes |
|---|---|---|
| 00 | normal | nothing |
| 01 | integrator 1 on the bus | the clock is frozen in P2, then SEL1 joins V1 to TBUS |
| 10 | integrator 2 on the bus | the clock is frozen in P1, then SEL2 joins V2 to TBUS |
| 11 | slew test | STEP toggles every 32 CLK cycles (fclk/64), and the clock generator swaps the phases of the C_in signal-side switches with it |

A new code is accepted after two equal samples of the synchronised pins, and a change between two test codes passes through normal mode. RST_N drops the selects at once.

## Setting up and checking

The checks need `signoff`, the project's sign-off tool, on PATH, besides ngspice, Icarus Verilog and the sky130A kit under PDK_ROOT. The controller's flow also needs Yosys, OpenROAD and KLayout on PATH and the OpenROAD flow scripts under FLOW_HOME. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the open list, signoff/pending, which CI prints.

On a fresh machine, run these two commands from the project's root:

```
make setup
make check
```

`make check` builds the controller for d_cosim, runs the measurement tests with pytest, draws the OTA core and extracts it (`make layout`), and then runs `signoff run` on every configuration in signoff/. signoff/auctra.toml simulates every bench at every corner and its mismatch samples, with both OTAs extracted, and signoff/ota.toml checks the drawn core alone: DRC, LVS, its extraction and its own rows.

While you work on one block, run one bench at one corner, or every bench at tt with a table of rows:

```
make sim BENCH=settle CORNER=tt
make typical
```

`make flow` runs the controller's flow alone, in about a minute and a half.

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (runs/crossings.toml), and `make picture` renders the layout picture from the GDS.

`make logic` runs the controller's self-checking testbench and its reset test in Icarus, as the logic bench of signoff/auctra.toml does, and prints their figures `failures` and `unknown_outputs`.

## Run times

The CI run of commit 31c1340 (`time bash .ci/run` in a fresh clone with an empty HOME) took 18 minutes 52 seconds of wall time on eight cores and 134.1 CPU-minutes of user and system time, against the 150 that CI may use. Each ngspice run uses one thread, and the table gives the wall time of each bench's runs from their folders' file times, with eight runs at once.

| Bench | Runs | Seconds in all | Longest run, s |
|---|---|---|---|
| bias | 4 | 5 | 1 |
| clkgen | 4 | 145 | 38 |
| corner | 4 | 187 | 49 |
| offset | 12 | 546 | 48 |
| ota | 12 | 212 | 20 |
| passband | 4 | 1066 | 285 |
| response | 4 | 188 | 49 |
| ripple | 12 | 3143 | 271 |
| settle | 12 | 661 | 56 |
| stability | 4 | 50 | 15 |
| startup | 4 | 562 | 145 |
| supply | 1 | 43 | 43 |
| testbus | 4 | 158 | 41 |
| thd | 4 | 877 | 237 |
| ota (drawn core alone) | 4 | 104 | 31 |

The 55.5 us passband and ripple runs take up to 285 s each, over the 200 s for 60 us that the plan budgets.

## Documents

- doc/design_review.rst: the review table of the plan, with the bench or run that covers each case
- doc/design_notes.md: each design failure met while building, with its cause and fix
- doc/crossings.md: the shortest bench of each block at the crossings of the specification's ranges
