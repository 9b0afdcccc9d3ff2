# Crossing corners

Besides typical, the locked corners pair slow transistors with high capacitors at 1.7 V and fast transistors with low capacitors at 1.9 V, so that each extreme stresses the filter in one direction. The specification's ranges (1.7 to 1.9 V, -40 to 85 C) also allow the other pairings, and a block can fail there while every locked corner passes. Fast transistors at low supply combine the fast corner's currents and loop speed with the least headroom, and slow transistors with small capacitors drive lighter loads with their weakest currents, which can upset a balance that the locked corners keep. Before the corners count as closed, you run each block's shortest bench once at these crossings. The run is outside CI.

## Corners

runs/crossings.toml includes the filter's own configuration, so every bench and row is the same, and adds five corners. The crossing of slow transistors, 1.7 V and -40 C is the locked corner ss_cold, which the configuration does not repeat. Its runs in the table below come from the same target.

| Corner | Process | Supply, V | Temperature, C | Resistors and capacitors | Crossing |
|---|---|---|---|---|---|
| ss_cold | ss | 1.7 | -40 | high | slow and cold (locked corner) |
| ff_hot_low_supply | ff | 1.7 | 85 | low | fast and hot at low supply |
| ss_hot_passives_low | ss | 1.7 | 85 | low | slow transistors against low passives, hot |
| ss_cold_passives_low | ss | 1.7 | -40 | low | slow transistors against low passives, cold |
| ff_hot_passives_high | ff | 1.9 | 85 | high | fast transistors against high passives |
| ff_hot_low_supply_passives_high | ff | 1.7 | 85 | high | fast transistors against high passives at low supply |

The filter holds no resistors, so the passive corner moves only the MIM capacitors, 2.231 fF/um2 when high and 1.778 fF/um2 when low. Capacitor ratios hold, while the wire estimates and the junction capacitances of the devices do not follow.

## Running the crossings

Run this from the project's root:

```
make crossings
```

The target builds the controller and the OTA layout, then runs the six benches at every corner above, each run as

```
signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0
```

It keeps two runs going at once and takes each bench's corners in sequence, because two runs of one bench share a run folder. Progress goes to the terminal. Each run's output goes to build/crossings/BENCH.CORNER.log, the row verdicts to build/crossings/rows.txt and each exit status to build/crossings/status.txt. A missed row is printed and counted, while a run that gives no figure (an error, or a row that was not measured) fails the target.

The run took 21 minutes of wall time on a shared eight-core machine, and its longest runs were settle (56 s each), testbus (about 42 s) and clkgen (about 37 s).

## Results

Every figure comes from `make crossings` on the circuits of commit 31c1340. The OTA is its Magic extraction of the drawn core (build/layout/ota.gds), and the bias generator, clock generator, switch network and test-bus mux are schematics with junction areas and wire estimates. No mismatch sample was run.

| Row | Limit | ss_cold | ff_hot_low_supply | ss_hot_passives_low | ss_cold_passives_low | ff_hot_passives_high | ff_hot_low_supply_passives_high |
|---|---|---|---|---|---|---|---|
| ota_gain | at least 60 dB | 66.91 | 62.72 | 60.28 | 66.91 | 63.83 | 62.72 |
| ota_gm | at least 0.7 mS | 1.501 | 1.325 | 1.156 | 1.501 | 1.386 | 1.325 |
| ota_supply_rejection, least | at least 60 dB | 72.31 | **58.86** | 72.45 | 69.99 | 63.28 | **59.92** |
| ota_slew_up | at least 200 uA | 347.9 | 398.1 | 320.7 | 347.9 | 560.0 | 398.1 |
| ota_slew_down | at least 200 uA | 429.2 | 427.3 | 390.9 | 429.2 | 601.3 | 427.3 |
| ota_loop_margin, least | at least 60 deg | 71.31 | 63.13 | 65.49 | 64.43 | 69.48 | 70.07 |
| ota_drive_up_small | at least 150 uA | 217.5 | 207.6 | 182.3 | 217.5 | 234.1 | 207.6 |
| ota_drive_down_small | at least 150 uA | 169.9 | 159.5 | 173.8 | 169.9 | 187.7 | 159.5 |
| ota_drive_up_large | at least 300 uA | 351.6 | 435.0 | 336.9 | 351.6 | 604.0 | 435.0 |
| ota_drive_down_large | at least 300 uA | 451.6 | 461.5 | 402.3 | 451.6 | 648.9 | 461.5 |
| ota_drive_up_rising | at least 0 uA | 0.730 | 11.207 | 3.642 | 0.730 | 12.552 | 11.207 |
| ota_drive_down_rising | at least 0 uA | 9.040 | 14.275 | 4.635 | 9.040 | 19.532 | 14.275 |
| ota_drive_ratio at 0.4 V and 0.1 V of input | 0.8 to 1.25 | **0.778** and **1.280** | 0.943 and **1.302** | 0.837 and 1.049 | **0.778** and **1.280** | 0.931 and 1.247 | 0.943 and **1.302** |
| ibias_headroom | at least 0.4 V | 0.935 | 1.022 | 0.987 | 0.935 | 1.222 | 1.022 |
| clock_gap | at least 5 ns | 12.73 | 6.39 | 7.81 | 10.31 | 8.92 | 8.08 |
| clock_gap_max | at most 15 ns | 13.29 | 6.55 | 8.06 | 10.40 | 8.99 | 8.15 |
| clock_advance | at least 1 ns | 2.104 | 1.216 | 1.424 | 2.104 | 1.363 | 1.216 |
| clock_select_overlap | at most 0 ns | 0 | 0 | 0 | 0 | 0 | 0 |
| phase_margin, least | at least 60 deg | 75.49 | 68.56 | 71.55 | 70.90 | 72.77 | 73.80 |
| phase_margin_adc_released | at least 60 deg | 98.70 | 73.03 | 80.94 | 89.12 | 75.23 | 79.63 |
| settling_time | at most 80 ns | 27.69 | 20.28 | 23.84 | 20.18 | 25.72 | 28.39 |
| slew_rise | at least 60 V/us | 76.87 | 107.56 | 88.95 | 98.15 | 121.17 | 80.92 |
| slew_fall | at least 60 V/us | 79.09 | 120.04 | 121.92 | 116.93 | 114.55 | 83.11 |
| slew_ratio | 0.8 to 1.25 | 0.972 | 0.896 | **0.730** | 0.839 | 1.058 | 0.974 |
| settle_tail | at most 1 mV | 0.014 | 0.026 | 0.022 | 0.016 | 0.016 | 0.028 |
| bus_error, worse integrator | at most 2 mV | 0.030 | 0.074 | 0.017 | 0.024 | 0.084 | 0.083 |
| bus_phase | at least 80 ns | 82.01 | 90.34 | 88.95 | 85.94 | 88.83 | 88.89 |

Bold figures miss their row. The rows come from the ota bench (the OTA rows), the bias bench (ibias_headroom), the clkgen bench (the clock rows), the stability bench (both phase-margin rows), the settle bench (settling, slew and tail) and the testbus bench (both bus rows). The stability bench also prints the margin of OTA2 in the non-overlap gap, which has no row: 87.8, 67.3, 76.0, 76.5, 69.8 and 75.1 degrees in the order of the columns.

Bias and OTA figures that are set at DC repeat between corners that differ only in their passives, for example ss_cold and ss_cold_passives_low.

## Rows that miss

Three rows miss, seven times in all, at five corners.

| Row | Corner | Figure | Limit | New at the crossing |
|---|---|---|---|---|
| slew_ratio | ss_hot_passives_low | 0.730 | 0.8 to 1.25 | yes |
| ota_supply_rejection | ff_hot_low_supply | 58.86 dB | at least 60 dB | yes |
| ota_supply_rejection | ff_hot_low_supply_passives_high | 59.92 dB | at least 60 dB | yes |
| ota_drive_ratio | ff_hot_low_supply | 1.302 at 0.1 V | 0.8 to 1.25 | yes |
| ota_drive_ratio | ff_hot_low_supply_passives_high | 1.302 at 0.1 V | 0.8 to 1.25 | yes, the figure of ff_hot_low_supply |
| ota_drive_ratio | ss_cold | 0.778 and 1.280 | 0.8 to 1.25 | no, the locked corner itself |
| ota_drive_ratio | ss_cold_passives_low | 0.778 and 1.280 | 0.8 to 1.25 | no, the figure of ss_cold |

Each new miss stands in signoff/pending as a crossing item. The static drive ratio also misses at the locked corners and under mismatch, and it is described in the design notes, in the sections on the repaired class-AB drive and on the slew ratio under mismatch.

### The slew ratio with low capacitors at ss

Integrator 2 falls much faster than it rises once the capacitors are low. The neighbouring locked corners come from the CI run of commit 31c1340.

| Corner | Passives | Rising, V/us | Falling, V/us | Ratio |
|---|---|---|---|---|
| ss_hot | high | 67.91 | 78.06 | 0.870 |
| ss_hot_passives_low | low | 88.95 | 121.92 | 0.730 |
| ss_cold | high | 76.87 | 79.09 | 0.972 |
| ss_cold_passives_low | low | 98.15 | 116.93 | 0.839 |
| ff_hot | low | 170.83 | 167.23 | 1.022 |
| ff_hot_passives_high | high | 121.17 | 114.55 | 1.058 |

The MIM capacitors fall by 20 percent from high to low, which alone would raise both slews by about 25 percent. The rising slew gains 31 percent at ss_hot and 28 percent at ss_cold, while the falling slew gains 56 and 48 percent.

To see why, a private copy of the settle deck put a 0 V source in OTA2's output and wrote the output current and VG2. This was run on the circuits of commit 5bd8d7f, with the pull-down output gain at 1.5, at ss_hot and ss_hot_passives_low (dev runs with a private configuration under build/dev, not committed), and was not repeated at the gain of 1.375. The copy gave the same slew figures as the bench. Currents are OTA2's output current, and VG2 is taken against its level just before P2.

| Corner | Step | 20 to 80 percent window, ns into P2 | Mean current in the window, uA | Peak current, uA | Largest VG2 excursion, mV |
|---|---|---|---|---|---|
| ss_hot | rising | 4.4 to 9.6 | 221 | 319 | -318 |
| ss_hot | falling | 3.5 to 8.0 | 277 | 383 | 235 |
| ss_hot_passives_low | rising | 4.0 to 7.9 | 225 | 312 | -323 |
| ss_hot_passives_low | falling | 3.1 to 6.0 | 333 | 384 | 249 |

The sunk current holds near its peak of 380 uA until VG2 has fallen to 130 to 160 mV, while the sourced current has already dropped from 312 uA to 213 uA at -110 mV. With high capacitors both windows reach well into the decay, so the averages stay close. With low capacitors the falling window ends inside the sunk plateau, and its mean current rises by 20 percent, while the rising window gains almost nothing. The cause is the OTA's drive, which sinks more than it sources at large inputs at ss. The lower pull-down gain of commit 31c1340 brought ss_cold_passives_low back into the band (0.795 to 0.839) and ss_hot_passives_low from 0.686 to 0.730. Mending the rest needs the pull-up path to keep its current as the input falls back through 0.1 to 0.2 V, and the miss stays a case for the OTA until then.

### OTA supply rejection at low supply and high temperature

OTA supply rejection is set by each OTA in its own loop at 100 kHz. The least of the two cases is 62.24 dB at the locked ff_hot (1.9 V) and 58.86 dB at the same transistors at 1.7 V, so the lower supply costs about 3.4 dB. High capacitors give 59.92 dB at 1.7 V. The whole filter's ripple rejection, the specification's row, was then run at both crossings outside the target (`signoff sim runs/crossings.toml ripple --corner C --samples 0`, dev runs on commit 4716583) and gave 56.53 dB at ff_hot_low_supply and 55.77 dB at ff_hot_low_supply_passives_high, against 40 dB, so only the OTA's own budget misses there. The miss stands in signoff/pending as crossing_ota_supply_rejection.

### The static drive ratio at low supply

At ff_hot_low_supply the OTA sources 207.6 uA and sinks 159.5 uA at 0.1 V of input, a ratio of 1.302, against 1.247 at the locked ff_hot. It is the same fault as at tt and ss_cold, where the pull-up mirror's boost outgrows the pull-down's at small inputs, and the settle bench's slew ratio holds there (0.896). It stands in signoff/pending as crossing_ota_drive_ratio.

### Thin margins

The least OTA loop margin is 63.1 degrees against 60 degrees at ff_hot_low_supply, and 62.4 degrees at the locked ff_hot. The shortest clock gap is 6.39 ns against 5 ns, at ff_hot_low_supply, the shortest of the corners run here. ss_hot_passives_low holds the OTA gain by 0.28 dB, the same figure as the locked ss_hot.

## Not run

No mismatch sample was run at a crossing. The whole-filter benches (passband, corner, response, supply, startup, offset, thd, slewtest and model) were not run at the crossings, and ripple only at the two crossings above. The locked corners tt, ss_hot and ff_hot are not part of the target, and their figures above come from the CI run of commit 31c1340.
