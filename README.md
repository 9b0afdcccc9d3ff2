# Auctra

Auctra is a single-ended switched-capacitor biquad lowpass for a receiver baseband on SKY130. It has a 250 kHz Butterworth corner at a 5 MHz clock and unity passband gain, and it runs from the shared 1.8 V rail (1.7 to 1.9 V, -40 to 85 C). It drives a 2 pF ADC sampling capacitor through a switch of at most 0.8 kOhm from 0.4 to 1.4 V. You supply the clock, a 10 uA bias current and the analog ground AG at 0.9 V.

```
            +--------------------- C_fb <-------------------------+
            |                                                     |
 VIN --C_in-+-[OTA1, C_A]-- V1 --C_c--+-[OTA2, C_B]--+-- V2 ------+--> VOUT (2 pF ADC)
                               |      +---- C_d <----+            |
                             C_L1                                 |
                               +------------- testmux ------------+--> TBUS (10 pF pad)
 CLK -> clkgen -> P1, P2, early phases      bias -> VBN VBP VCN VCP VNTRI VPTRI VSW
 TEST[1:0], RST_N -> auctra_ctrl (SystemVerilog) -> FRZ1 FRZ2 SEL1 SEL2 STEP
```

Integrator 1 integrates in P1 and integrator 2 in P2, and the ADC samples VOUT at the falling edge of P2. Every capacitor is built from one 0.1 pF MIM unit, with counts 5 : 23 : 9 for the branch, C_A and C_B capacitors. Both integrators use the same class-AB OTA with an nfet_01v8_lvt input.

## Results

Every figure below comes from the CI run of commit 43a182f (`bash .ci/run` in a fresh clone with an empty HOME, which runs `make check`: `signoff run` on signoff/auctra.toml, signoff/crossings.toml and signoff/ota.toml) over the corners tt, ss_hot, ss_cold and ff_hot, and eight mismatch samples at tt where a row asks for them. Both OTAs are the extraction of the drawn core (Magic, capacitance only, fingers merged), so every figure that passes through the OTA is extracted. The bias generator, clock generator, switch network and test-bus mux are schematics with junction areas and estimated wire loads. The model's figures come from the model at each corner, fed by its own block simulations of the extracted OTA and the bias generator. The filter's run ended SIGNOFF OPEN, with the one row that misses on the open list, signoff/pending, and the crossings' and the drawn OTA's runs ended SIGNOFF PASS. signoff/crossings.toml holds the settle, drive and OTA rows at the 16 crossings of the specification's ranges, and doc/crossings.md gives its figures and those of `make crossings`.

| Row | Limit | Worst figure | Where | Status | Source | Run |
|---|---|---|---|---|---|---|
| Gain at 20 kHz | -0.25 to 0.25 dB | -0.154 dB | ff_hot | met | extracted | CI, 43a182f |
| Gain at 250 kHz | -3.35 to -2.65 dB | -3.147 dB | ff_hot | met | extracted | CI, 43a182f |
| Gain at 500 kHz, at tt | -14 to -11 dB | -12.336 dB | tt | met | extracted | CI, 43a182f |
| Gain at 500 kHz, every corner | -14 to -11 dB | -12.336 to -12.258 dB | all | met | extracted | CI, 43a182f |
| Settling time, 0.6 V step into 1 mV | at most 80 ns | 31.03 ns | ss_cold | met | extracted | CI, 43a182f |
| Tail against a 1 us frozen phase | at most 1 mV | 0.021 mV | ff_hot | met | extracted | CI, 43a182f |
| Rising slew rate | at least 60 V/us | 81.5 V/us | ss_cold | met | extracted | CI, 43a182f |
| Falling slew rate | at least 60 V/us | 73.5 V/us | ss_cold | met | extracted | CI, 43a182f |
| Rising over falling slew rate | 0.8 to 1.25 | 1.058 to 1.112 | all | met | extracted | CI, 43a182f |
| Same, under mismatch | 0.8 to 1.25 | 1.078 to 1.140 | tt, 8 samples | met | extracted | CI, 43a182f |
| Supply ripple rejection | at least 40 dB | 42.39 dB | ff_hot | met | extracted | CI, 43a182f |
| Same, under mismatch | at least 40 dB | 49.07 dB | tt sample 2 | met | extracted | CI, 43a182f |
| Test-bus error | at most 2 mV | 0.038 mV | ff_hot | met | extracted | CI, 43a182f |
| Test-bus error, integrator 1 from a pad at VSS | at most 2 mV | 0.052 mV | ss_hot | met | extracted | CI, 43a182f |
| Test-bus error, integrator 2 from a pad at VDD | at most 2 mV | 0.195 mV | ff_hot | met | extracted | CI, 43a182f |
| Shortest clock phase through the bus modes | at least 80 ns | 82.5 ns | ss_cold | met | extracted | CI, 43a182f |
| Supply current | at most 300 uA | 204.6 uA | tt | met | extracted | CI, 43a182f |
| Phase margin, each OTA in each phase | at least 60 deg | 63.7 deg | ff_hot | met | extracted | CI, 43a182f |
| Phase margin, OTA2 after the ADC lets go | at least 60 deg | 63.7 deg | ff_hot | met | extracted | CI, 43a182f |
| Start-up time | at most 20 us | 1.42 us | ss_cold | met | extracted | CI, 43a182f |
| Slew test output step | 0.583 to 0.618 V | 0.5948 to 0.5972 V | all | met | extracted | CI, 43a182f |
| Model against transistors, gain at 250 kHz | at most 0.3 dB | 0.071 dB | ss_cold | met | model and extracted | CI, 43a182f |
| Controller testbench failures | at most 0 | 0 |  | met | RTL in Icarus | CI, 43a182f |
| Controller outputs unknown after reset | at most 0 | 0 |  | met | RTL in Icarus | CI, 43a182f |
| Controller worst setup slack, slow and fast, 5% derate | at least 0 ns | 57.529 ns |  | met | routed, sky130hd | CI, 43a182f |
| Controller worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.210 ns |  | met | routed, sky130hd | CI, 43a182f |
| Controller routing, antenna and DRC violations | at most 0 | 0 |  | met | routed, sky130hd | CI, 43a182f |
| THD at 0.6 Vpp and 50 kHz (stretch) | at most -55 dB | -59.4 dB | ff_hot | met | extracted | CI, 43a182f |
| Output noise, an estimate (stretch) | at most 150 uVrms | 227.3 to 346.9 uVrms | all | missed, open | model | CI, 43a182f |
| Output offset (reported) | none | 7.9 to 14.5 mV | all | measured | extracted | CI, 43a182f |
| Output offset spread (reported) | none | 7.5 mV sigma | tt | measured | extracted | CI, 43a182f |
| OTA gain | at least 60 dB | 60.68 dB | ss_hot | met | extracted | CI, 43a182f |
| OTA Gm | at least 0.7 mS | 0.820 mS | ss_hot | met | extracted | CI, 43a182f |
| OTA supply rejection at 100 kHz | at least 60 dB | 68.0 dB | ss_hot | met | extracted | CI, 43a182f |
| OTA current at 0.3 V of input, up and down | at least 200 uA | 342.2 and 292.6 uA | ss_cold | met | extracted | CI, 43a182f |
| OTA current at 0.1 V of input, up and down | at least 150 uA | 161.0 and 161.8 uA | ss_hot | met | extracted | CI, 43a182f |
| OTA current at 0.4 V of input, up and down | at least 300 uA | 343.4 and 301.4 uA | ss_cold | met | extracted | CI, 43a182f |
| OTA current still rising at 0.4 V, up and down | at least 0 uA over the last 50 mV | 0.15 and 3.68 uA | ss_cold | met | extracted | CI, 43a182f |
| OTA up over down current at 0.1 V and 0.4 V | 0.8 to 1.25 | 0.994 to 1.163 | all | met | extracted | CI, 43a182f |
| Same, under mismatch | 0.8 to 1.25 | 0.904 to 1.267, 1 of 16 outside | tt | missed, open | extracted | CI, 43a182f |
| OTA phase margin, switches as resistors | at least 60 deg | 61.2 deg | ff_hot | met | extracted | CI, 43a182f |
| IBIAS headroom to VDD | at least 0.4 V | 0.935 V | ss_cold | met | schematic | CI, 43a182f |
| Clock non-overlap gap | 5 to 15 ns | 6.43 to 14.52 ns | ff_hot, ss_cold | met | schematic | CI, 43a182f |
| Early-phase advance | at least 1 ns | 4.74 ns | ff_hot | met | schematic | CI, 43a182f |
| PS and PA overlap | at most 0 ns | 0 ns | all | met | schematic | CI, 43a182f |

Each planted fault was caught in the same run: fault_circuit (the VPTRI replica's length in the bias generator) by ota_drive_up_small at 91.6 uA, fault_circuit_model (the VCN level device's gate on VBN) by ota_supply_rejection at 48.2 dB, fault_logic (the two test-bus selects swapped) by logic_bench with 1524 failures, and fault_layout (an input finger's gate on the wrong net) by LVS.

The settle bench lowers the feedback factor from 0.68 to 0.53 with its 0.6 pF stimulus branch, so its settling and slew figures are conservative. The OTA rows hold one OTA with its output at AG and a DC input, so their currents are static. doc/datasheet.md gives the figures as minimum, typical and maximum with the model's curves.

### Drawn OTA core

| Check | Result | Run |
|---|---|---|
| DRC, KLayout and Magic | no errors | CI, 43a182f |
| LVS against circuit/ota.spice | match | CI, 43a182f |
| Area | 1955 um2 | CI, 43a182f |
| Open-loop gain, extracted | at least 60.68 dB (ss_hot) | CI, 43a182f |
| Least loop margin, extracted | 61.23 deg (ff_hot) | CI, 43a182f |
| Planted layout fault (an input gate on the wrong net) | caught by LVS | CI, 43a182f |

![Drawn OTA core](doc/ota_layout.png)

### Controller flow

flow/run.sh takes rtl/auctra_ctrl.sv through the kit's OpenROAD flow scripts for sky130hd, with the constraints of flow/constraint.sdc (a 200 ns clock and 5% derates, early and late, on cells and nets). The flow repairs timing at the slow (ss, 100 C, 1.60 V) and the fast (ff, -40 C, 1.95 V) Liberty views with 0.2 ns of hold margin, and sizes the die for 30% utilisation by the synthesised cells. The script then times the routed database at both corners with the flow's extracted parasitics and adds up the detailed router's DRC markers, the antenna violations, the slew and capacitance violations and the items of the kit's KLayout DRC deck on the GDS. You run it with `make flow`, and `signoff run` runs it as the bench flow. Everything that it writes goes under build/flow.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Worst setup slack, both corners | at least 0 ns | 57.529 ns (slow) | CI, 43a182f |
| Worst hold slack, both corners | at least 0 ns | 0.210 ns (fast) | CI, 43a182f |
| Routing, antenna, electrical and DRC violations | at most 0 | 0 | CI, 43a182f |
| Cells, without fill and taps | none | 105 (28 registers, 14 repair buffers, 6 in the clock tree), 1295 um2 | make flow, d784252 |
| Die | none | 64.27 by 64.27 um, with cells and taps on 40% of the core | make flow, d784252 |
| CPU time of the whole run | none | 98 s, one thread | make flow, d784252 |

## Blocks

| Block | File | Ports |
|---|---|---|
| OTA, two copies | circuit/ota.spice | INP INN OUT VBN VBP VCN VCP VNTRI VPTRI VDD VSS |
| Cascode bias generator | circuit/bias.spice | IBIAS AG VBN VBP VCN VCP VNTRI VPTRI VSW VDD VSS |
| Non-overlapping clock generator | circuit/clkgen.spice | CLK FRZ1 FRZ2 STEP P1 P1B P1E P1EB P2 P2B P2E P2EB PS PSB PA PAB VBN VSW VDD VSS |
| Switch and MIM capacitor network | circuit/scnet.spice | VIN AG VG1 V1 VG2 V2 P1 P1B P1E P1EB P2 P2B P2E P2EB PS PSB PA PAB VSW VDD VSS |
| OTA core layout | layout/ota.py | draws build/layout/ota.gds, with every port labelled on metal |
| Test-bus mux | circuit/testmux.spice | V1 V2 SEL1 SEL2 TBUS VDD VSS |
| Analog top | circuit/auctra.spice | VIN AG CLK IBIAS FRZ1 FRZ2 SEL1 SEL2 STEP VOUT TBUS VDD VSS |
| Test-mode controller | rtl/auctra_ctrl.sv | clk rst_n test[1:0] frz1 frz2 sel1 sel2 step |

The clock generator takes VBN for its current-starved delay cells and VSW for its early-phase drivers. The bias generator makes VSW, the early switches' gate level, one native diode's Vgs over AG, so it does not follow VDD, and it makes the clamp and pair-drain levels of the OTA from a replica of the OTA's tail on AG. The diode sends about 10 uA into the AG pin, which your AG source must sink. Each summing-node switch is a transmission gate of a native NMOS and an lvt PMOS in a well on VSW, driven by P1E or P2E and their complements. The test-bus mux's two transmission gates reach TBUS through one poly resistor of 10.9 kOhm (9.1 to 12.8 kOhm over the corners), so a pad left at a rail draws at most about 150 uA and cannot pull a summing node far enough past AG for its off switches to conduct. The network makes its own hold phase for C_H from P2, so C_H (2 pF) loads V2 from about 2 ns after P2 falls, once the ADC has sampled, until P2 rises again. C_L1 is 4.4 pF. The early switches on AG and the summing nodes have no dummies. The unit capacitors of the network are typed out by circuit/gen_scnet.py, which rewrites only the marked section of circuit/scnet.spice. layout/merge.py writes the merged extraction that the benches simulate. Every other line of the circuit files is written by hand.

## Filter model

model/ computes the filter from its unit-capacitor counts and from block simulations at the corner that signoff gives it: the OTA's gain, Gm, input capacitance, output current against input, input-referred supply gain, VSW's supply gain and .noise (model/ota_block.sp), and the switch sizes, wire estimates and MIM constants from the netlist and the kit. Its terms are finite gain, linear and slew-limited settling in each phase, capacitor mismatch, supply coupling through both OTAs and through the early switches' gate level VSW, kT/C of every branch, and the OTAs' sampled noise. The bench model (`python3 -m model`) runs the blocks and the whole transistor filter at 250 kHz at the same corner, and prints gain_error_db and noise_uvrms, which is an estimate because ngspice has no periodic noise analysis. It writes the magnitude response from 1 kHz to 2.5 MHz, the output noise density and the supply rejection against frequency as tables into its run folder. `make datasheet` runs it at every corner and plots those tables for doc/datasheet.md.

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

`make datasheet` plots the datasheet's curves into doc/ from `signoff sim` runs of the model at every corner and of the settle bench at ss_hot and ff_hot, with the transistor points of the last `make check` (or of the values.csv that you name with VALUES, and the run that you name with RUN). `make setup` installs matplotlib for it.

Outside CI, `make crossings` runs the testbus, buslow, bushigh, clkgen, stability and bias benches at the 16 crossings of the specification's ranges and the ripple bench at the four slow, cold crossings (runs/crossings.toml), two runs at a time unless you set CROSSING_JOBS, and `make picture` renders the layout picture from the GDS. scripts/ripple_paths.py, scripts/settle_paths.py and scripts/switch_probe.py are the design notes' dev tools for the ripple paths, the summing-node excursions and the switch resistances.

`make logic` runs the controller's self-checking testbench and its reset test in Icarus, as the logic bench of signoff/auctra.toml does, and prints their figures `failures` and `unknown_outputs`.

## Run times

The CI run of commit 43a182f (`bash .ci/run` in a fresh clone with an empty HOME, timed with /usr/bin/time) took 26 minutes 55 seconds of wall time on eight cores and 206.4 CPU-minutes of user and system time, over the 150 that CI may use. The overrun stands on the open list as ci_time, and the design notes give the attempts to cut it. Each ngspice run and the flow use one thread, and the table gives the wall time of each bench's runs from their folders' file times, with eight runs at once. The model's runs hold its block simulations and a whole-filter run at 250 kHz each.

| Bench | Runs | Seconds in all | Longest run, s |
|---|---|---|---|
| bias | 4 | 8 | 2 |
| bushigh | 4 | 184 | 50 |
| buslow | 4 | 177 | 45 |
| clkgen | 4 | 136 | 38 |
| corner | 4 | 377 | 96 |
| drive | 12 | 18 | 2 |
| flow | 1 | 116 | 116 |
| logic | 1 | 2 | 2 |
| model | 4 | 263 | 70 |
| offset | 12 | 810 | 72 |
| ota | 4 | 15 | 6 |
| passband | 4 | 1665 | 430 |
| response | 4 | 304 | 82 |
| ripple | 12 | 4558 | 399 |
| settle | 12 | 438 | 42 |
| slewtest | 4 | 481 | 124 |
| stability | 4 | 68 | 20 |
| startup | 4 | 736 | 188 |
| supply | 1 | 61 | 61 |
| testbus | 4 | 226 | 59 |
| thd | 4 | 1100 | 281 |
| drive (crossings) | 16 | 19 | 2 |
| ota (crossings) | 16 | 62 | 5 |
| settle (crossings) | 16 | 525 | 37 |
| ota (drawn core alone) | 4 | 13 | 5 |

The ripple bench's twelve 55.5 us runs take 37 percent of the whole, and a 55.5 us passband or ripple run takes up to 430 s, over the 200 s for 60 us that the plan budgets. The same benches took about a fifth longer than in the CI run of 17f7852 (ripple 4558 s against 3780 s), while the only change to their circuit is a resistor behind the test-bus mux's open gates. The cause of the rise was not looked into.

## Documents

- doc/design_review.rst: the review table of the plan, with the bench or run that covers each case
- doc/design_notes.md: each design failure met while building, with its cause and fix
- doc/crossings.md: the shortest bench of each block at the crossings of the specification's ranges
- doc/datasheet.md: the datasheet for the designer who integrates the filter
