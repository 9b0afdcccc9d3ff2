# OTA clamp and supply rejection: attempts

This note records the change to the OTA's clamp level, to the VCN and VNTRI replicas of the bias generator, and every attempt on the way, for the design notes. It answers entries 28 and 29 of the design review, section "Review of the symmetric OTA".

## The design

The pull-down mirror gate G4N cannot fall below its floor: the tail Y, one follower Vgs under INP (AG in the filter), plus the drop of M2AN and M1AN in triode. The clamp devices MD and MDN hold both mirror gates above VNTRI less one clamp Vgs. VNTRI and VCN both stood on long lvt triode devices on VSS, so the clamp and the pair drains were referred to ground, while the floor and the tails are referred to AG less one follower Vgs. They drifted apart with temperature: at ff, -40 C the clamp sat 0.1 V under the floor.

The bias generator now makes YR, a replica of the tail Y, and stands both triode devices on it.

| Device | Block | Was | Is | Why |
|---|---|---|---|---|
| XMP8, XMP8C | bias | none | pfet_01v8_lvt 1/1, pfet_01v8 1.6/0.15 | half of M9 and M10, 2.5 uA into the replica follower |
| XMN8F | bias | none | nfet_01v8_lvt 5/0.5, gate AG | one finger of M1C at M1C's 0.5 uA/um, so YR is Y at every corner (0.338 V both at tt) |
| XMN8S | bias | none | nfet_01v8 2/0.5 | half of M8, the shunt; takes the VCN and VNTRI branches' 5 uA, 7.5 uA in all |
| XMN2A | bias | lvt 0.42/12 on VSS | lvt 0.42/4 on YR | pair drains 0.35 V over the tail at tt, the headroom the replica gave before; the VCN node is stiffer on the low-impedance YR |
| XMN5A | bias | lvt 0.42/6.5 on VSS | lvt 0.42/1.25 on YR | clamp onset (MD at the replica's 1 uA/um) 0.18 V over YR at tt; at full clamp current G4 stops about 0.1 V over Y |
| XMN5C | bias | lvt 2.5/0.5 | lvt 2.5/0.25 | one finger of MD, which is now 0.25 um long |
| MD, MDN | ota | lvt 20/0.5, eight fingers | lvt 20/0.25, eight fingers | the pull-up pair sinks twice the pull-down pair's current at 0.4 V (its tail X follows INN down), and the clamp takes the excess; the short clamp takes it with a smaller fall of G4 |

The OTA's ports are unchanged. The bias generator draws 2.5 uA more (the replica's follower current). In layout/ota.py the clamp devices are 0.25 um long, and the row of pair cascodes and clamps contacts its VDD strips at the tap end: with 0.25 um gates a gate contact has no room beside a gate-end strip.

## Results

All figures are dev runs of the extracted OTA (build/layout/ota_merged.spice after `make layout`) with the schematic bias generator, `--samples 0`, commit 6a3876f. The four corners are `signoff sim signoff/auctra.toml BENCH --corner C --samples 0`, the crossings `signoff sim signoff/crossings.toml BENCH --corner C --samples 0`. The drive bench holds no resistor or capacitor, so each low and high pair of crossings gives one drive result.

### Drive bench

| Corner or crossings | Up, 0.1 V, uA | Down, 0.1 V, uA | Up, 0.4 V, uA | Down, 0.4 V, uA | Rise up, down, uA | Ratio at 0.1 V | Ratio at 0.4 V | Ratio at 0.4 V before |
|---|---|---|---|---|---|---|---|---|
| tt | 247.7 | 246.0 | 577.0 | 510.2 | 1.24, 5.58 | 1.007 | 1.131 | 1.219 |
| ss_hot, ss_1v7_hot_* | 160.1 | 160.9 | 358.1 | 327.0 | 1.31, 4.74 | 0.995 | 1.095 | 1.123 |
| ss_cold, ss_1v7_cold_* | 196.2 | 193.4 | 343.0 | 301.2 | 0.22, 3.69 | 1.015 | 1.139 | 1.241 |
| ff_hot, ff_1v9_hot_* | 200.3 | 201.5 | 809.1 | 696.3 | 3.58, 7.24 | 0.994 | 1.162 | 1.253 |
| ss_1v9_cold_* | 378.9 | 370.5 | 674.3 | 610.1 | 0.25, 4.88 | 1.023 | 1.105 | 1.169 |
| ss_1v9_hot_* | 183.0 | 184.5 | 605.6 | 550.4 | 1.58, 6.24 | 0.992 | 1.100 | 1.111 |
| ff_1v7_cold_* | 255.8 | 249.8 | 502.6 | 412.9 | 0.80, 5.03 | 1.024 | 1.217 | 1.465 |
| ff_1v7_hot_* | 186.4 | 187.0 | 498.0 | 432.6 | 2.91, 5.69 | 0.997 | 1.151 | 1.261 |
| ff_1v9_cold_* | 375.4 | 364.5 | 938.4 | 807.0 | 0.88, 6.40 | 1.030 | 1.163 | 1.342 |

Every drive row holds at the four corners and the 16 crossings. The tightest are ota_drive_down_large at ss_cold (301.2 uA against 300), ota_drive_ratio at ff_1v7_cold (1.217 against 1.25) and ota_drive_up_small at ss_hot (160.1 uA against 150).

### Ota bench

| Corner | psr_db, least | Gain, dB | Gm, mS | Margin, least, deg | Iq, uA |
|---|---|---|---|---|---|
| tt | 80.78 | 62.67 | 0.955 | 66.72 | 83.4 |
| ss_hot | 68.03 | 60.33 | 0.822 | 68.43 | 80.3 |
| ss_cold | 73.47 | 64.13 | 0.960 | 71.29 | 71.0 |
| ff_hot | 77.76 | 60.90 | 0.960 | 61.56 | 96.0 |
| ss_1v7_cold_low, high | 74.90, 73.47 | 64.13 | 0.960 | 64.70, 71.29 | 71.0 |
| ss_1v7_hot_low, high | 63.92, 68.03 | 60.33 | 0.822 | 61.65, 68.43 | 80.3 |
| ss_1v9_cold_low, high | 75.40, 74.92 | 64.75 | 1.002 | 64.88, 71.51 | 74.1 |
| ss_1v9_hot_low, high | 77.25, 84.53 | 60.79 | 0.855 | 61.62, 68.45 | 83.3 |
| ff_1v7_cold_low, high | 75.15, 73.79 | 62.76 | 1.074 | 65.34, 71.84 | 83.0 |
| ff_1v7_hot_low, high | 65.07, 69.37 | 60.05 | 0.927 | 61.58, 68.37 | 92.7 |
| ff_1v9_cold_low, high | 76.33, 75.59 | 63.67 | 1.117 | 65.51, 72.04 | 86.4 |
| ff_1v9_hot_low, high | 77.76, 84.94 | 60.90 | 0.960 | 61.56, 68.39 | 96.0 |

Before the change the least psr_db was 62.52 dB at ss_hot and 59.15 dB at ss_1v7_hot_low (commit 29f5600; the review's 59.96 and 57.32 dB were taken at eef9807). `signoff run signoff/ota.toml -j 1` ends SIGNOFF PASS: DRC, LVS, extraction, gain 60.325 dB at ss_hot, loop margin 61.557 degrees at ff_hot (61.8 before), the layout fault caught, area 1955.2 um2.

### Bias and supply benches

| Bench | Corner | Figures |
|---|---|---|
| bias | tt, ss_hot, ss_cold, ff_hot | start-up 9.95 us at each; IBIAS headroom 1.082, 0.987, 0.935, 1.222 V; generator current 37.2, 36.4, 34.1, 40.0 uA |
| supply | tt | filter current 209.1 uA (at most 300) |

### Settle bench

| Corner or crossing | Slew rise, V/us | Slew fall, V/us | Ratio | Settling, ns |
|---|---|---|---|---|
| tt | 167.31 | 150.71 | 1.110 | 27.2 |
| ss_hot | 82.16 | 77.74 | 1.057 | 29.3 |
| ss_cold | 81.48 | 73.20 | 1.113 | 31.6 |
| ff_hot | 261.73 | 247.19 | 1.059 | 20.2 |
| ff_1v7_cold_low | 152.96 | 132.18 | 1.157 | 21.6 |
| ff_1v7_cold_high | 113.09 | 99.64 | 1.135 | 25.0 |
| ff_1v9_cold_low | 325.24 | 293.13 | 1.110 | 19.2 |
| ff_1v9_cold_high | 252.78 | 218.78 | 1.155 | 25.0 |

The slews are lower than before (202.5 and 168.5 V/us at tt), because the clamp now holds both mirrors at a lower current, and the ratio is lower at every corner run (1.202 at tt before).

### Faults

| Fault | Patch | Row | Result on a private copy |
|---|---|---|---|
| fault_circuit | tests/faults/replica_length.patch | ota_drive_up_small | misses at tt, ss_hot, ss_cold, ff_hot: 116.6, 92.1, 137.9, 105.4 uA |
| fault_circuit_model | tests/faults/vcn_level_gate.patch | ota_supply_rejection | misses at tt, ss_hot, ss_cold, ff_hot: 49.9, 52.0, 51.7, 48.3 dB; VCN goes to VDD |
| fault_layout | tests/faults/input_gate_net.patch | lvs | caught in `signoff run signoff/ota.toml -j 1` |

## Where the supply ripple came from

You can split the OTA's output ripple into the ripple on each bias line times the OTA's sensitivity to that line. A private copy of benches/ota.sp put a 0 V source with AC 1 between each line of the generator and the OTAs, one at a time, and then read each line's own ripple with AC 1 on VDD, at 100 kHz, case 3 (ss_1v7_hot_low, 29f5600):

| Line | Ripple on the line, V/V | Sensitivity of OUT3, mV/V | Product, mV/V |
|---|---|---|---|
| VBP | 0.984 | 10.94 | follows VDD, as it should |
| VCN | 0.411 | 3.81 | 1.56 |
| VCP | 0.935 | 0.90 | follows VDD |
| VPTRI | 0.983 | 0.54 | follows VDD |
| VNTRI | 0.133 | 0.005 | 0.0007 |
| VBN | 0.015 | 1.30 | 0.02 |

The total was 1.10 mV/V (59.15 dB). VCN, a ground-referred line, took 41 percent of the supply, because it stood 0.29 V under VDD and XMP2 was near the edge of saturation. With the triode device on YR, VCN takes 0.288 V/V, its product falls to 1.10 mV/V, and the total to 0.64 mV/V (63.92 dB). VCN still stands 0.29 V under VDD at ss, 1.7 V, 85 C.

## Attempts

Each is a dev run of private copies under build/dev/probe (the kit's corner files, the project's .spiceinit, the extracted OTA and a copy of the bias generator, the benches' own circuits), run with ngspice one corner at a time; figures match `signoff sim` on the same netlists.

| # | What changed | Corner | Finding |
|---|---|---|---|
| 0 | none (29f5600) | 20 | drive ratio at 0.4 V 1.465 at ff_1v7_cold, 1.342 at ff_1v9_cold, 1.261 at ff_1v7_hot, 1.253 at ff_hot; at 0.1 V up to 1.188; psr_db 59.15 at ss_1v7_hot_low |
| 1 | XMP2 4/4 in place of 1/1 | ss_1v7_hot_low | VCN ripple 0.134 V/V, psr 85.5 dB, but a long PMOS carries 1.8 uA from VBP, and the pair drains fell 0.12 V at tt |
| 2 | XMP2 6/4 | ss_1v7_hot_low | 2.7 uA at ss_hot, VCN 1.475 V, ripple 0.47 V/V, psr 57.1 dB; the headroom, not the length, sets the ripple |
| 3 | tail replica YR; VCN triode L = 3 on YR; VNTRI triode L = 2 on YR | 9 drive | clamp too high: 135 uA at 0.1 V at ss_hot; ratio 1.303 at ff_1v7_cold. On the schematic OTA at ff_1v7_cold, ±0.4 V, MD takes 178 uA and MDN 75 uA, the pull-up pair sinking 213 against 105 uA |
| 4 | as 3, VNTRI L = 4 | 9 drive | 64 to 82 uA at 0.1 V at ss; the clamp cuts the small-signal drive |
| 5 | VNTRI L = 1 on YR, VCN as before / on YR L = 3 | 9 drive | ratio 1.391 / 1.327 at ff_1v7_cold |
| 6 | VNTRI L = 1.5, VCN L = 3 | 9 drive, ss_1v7_hot_low | ratio 1.310 at ff_1v7_cold, 150.8 uA at 0.1 V at ss_hot, psr 73.5 dB |
| 7 | VNTRI L = 1.5, VCN L = 4 | same | ratio 1.262, psr 64.0 dB |
| 8 | as 7 with XMP2 6/4 | ss_1v7_hot_low | psr 63.2 dB, VCN 1.46 V; dropped |
| 9 | MD, MDN and XMN5C at L = 0.25 um, VNTRI L = 1.5, VCN L = 3 / 4 | 9 drive | ratio 1.249 / 1.206, but sunk current at 0.4 V at ss_cold 276 / 285.5 uA |
| 10 | MD, MDN 30/0.25 (twelve fingers), VNTRI L = 1.5 / 1.25 | 9 drive | ratio 1.177 / 1.187, sunk at 0.4 V at ss_cold 267 / 284 uA; dropped |
| 11 | MD, MDN 20/0.25, VNTRI L = 1.25, VCN L = 4 | 20 | adopted; tables above |

Attempts 9 to 11 ran on a copy of the extracted netlist with the clamp's length edited, and the adopted one again after `make layout`.

## What is left

- The clamp is a source follower, so G4 still falls about 45 mV under G4N at ff, -40 C (0.385 against 0.429 V at ff_1v7_cold) while MD takes 165 uA and MDN 63 uA. The drive ratio at 0.4 V is 1.217 there.
- The sunk current at 0.4 V at ss_cold holds by 1.2 uA, and a deeper clamp would cost the ratio at ff, -40 C; the two pull the clamp level in opposite directions.
- XMP2 still stands 0.29 V under VDD at ss, 1.7 V, 85 C. The row holds by 3.9 dB at ss_1v7_hot_low.
- Not run: the drive ratio under mismatch (ota_drive_ratio_mismatch), the model, the whole-filter benches other than settle and supply (ripple among them), the settle bench at the other crossings, the supply current before the change on this machine, and the full `signoff run` of signoff/auctra.toml and signoff/crossings.toml.
