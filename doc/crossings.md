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

The target was run twice on the same circuits and gave the same figures. The later run took 18 minutes on a shared eight-core machine and 31 CPU-minutes, and its longest runs were settle (92 to 98 s), testbus (76 to 83 s) and ota (50 to 71 s).

## Results

Every figure comes from `make crossings` on the circuits of commit 5bd8d7f. The OTA is its Magic extraction of the drawn core (build/layout/ota.gds), and the bias generator, clock generator, switch network and test-bus mux are schematics with junction areas and wire estimates. No mismatch sample was run.

| Row | Limit | ss_cold | ff_hot_low_supply | ss_hot_passives_low | ss_cold_passives_low | ff_hot_passives_high | ff_hot_low_supply_passives_high |
|---|---|---|---|---|---|---|---|
| ota_gain | at least 60 dB | 67.51 | 61.90 | 61.01 | 67.51 | 62.93 | 61.90 |
| ota_gm | at least 0.7 mS | 1.540 | 1.381 | 1.207 | 1.540 | 1.445 | 1.381 |
| ota_supply_rejection, least | at least 60 dB | 70.76 | 60.56 | 76.33 | 68.77 | 64.86 | 61.80 |
| ota_slew_up | at least 200 uA | 345.1 | 399.7 | 319.1 | 345.1 | 562.0 | 399.7 |
| ota_slew_down | at least 200 uA | 449.5 | 466.3 | 414.1 | 449.5 | 654.3 | 466.3 |
| ota_loop_margin, least | at least 60 deg | 69.99 | 61.60 | 63.59 | 62.70 | 68.23 | 68.83 |
| ota_drive_up_small | at least 150 uA | 215.0 | 208.1 | 181.6 | 215.0 | 234.2 | 208.1 |
| ota_drive_down_small | at least 150 uA | 180.2 | 173.5 | 186.7 | 180.2 | 203.9 | 173.5 |
| ota_drive_up_large | at least 300 uA | 348.7 | 436.6 | 335.4 | 348.7 | 606.0 | 436.6 |
| ota_drive_down_large | at least 300 uA | 473.4 | 503.6 | 426.1 | 473.4 | 706.0 | 503.6 |
| ota_drive_up_rising | at least 0 uA | 0.724 | 11.16 | 3.635 | 0.724 | 12.49 | 11.16 |
| ota_drive_down_rising | at least 0 uA | 9.637 | 15.57 | 4.860 | 9.637 | 21.20 | 15.57 |
| ota_drive_ratio at 0.4 V and 0.1 V of input | 0.8 to 1.25 | **0.737** and 1.193 | 0.867 and 1.199 | **0.787** and 0.973 | **0.737** and 1.193 | 0.858 and 1.148 | 0.867 and 1.199 |
| ibias_headroom | at least 0.4 V | 0.935 | 1.022 | 0.987 | 0.935 | 1.222 | 1.022 |
| clock_gap | at least 5 ns | 12.73 | 6.39 | 7.81 | 10.31 | 8.92 | 8.08 |
| clock_gap_max | at most 15 ns | 13.29 | 6.55 | 8.06 | 10.41 | 8.99 | 8.15 |
| clock_advance | at least 1 ns | 2.097 | 1.208 | 1.415 | 2.097 | 1.356 | 1.208 |
| clock_dummy_lag | at least 0 ns | 0.731 | 0.575 | 0.761 | 0.731 | 0.518 | 0.575 |
| clock_select_overlap | at most 0 ns | 0 | 0 | 0 | 0 | 0 | 0 |
| phase_margin, least | at least 60 deg | 74.72 | 67.61 | 70.36 | 69.75 | 71.97 | 73.04 |
| phase_margin_adc_released | at least 60 deg | 96.59 | 71.70 | 79.23 | 85.81 | 74.22 | 78.71 |
| settling_time | at most 80 ns | 27.06 | 19.61 | 23.23 | 19.74 | 24.98 | 27.49 |
| slew_rise | at least 60 V/us | 76.34 | 109.16 | 89.02 | 97.44 | 122.50 | 82.05 |
| slew_fall | at least 60 V/us | 81.68 | 129.49 | 129.69 | 122.60 | 123.31 | 88.68 |
| slew_ratio | 0.8 to 1.25 | 0.935 | 0.843 | **0.686** | **0.795** | 0.993 | 0.925 |
| settle_tail | at most 1 mV | 0.019 | 0.034 | 0.031 | 0.023 | 0.022 | 0.032 |
| bus_error, worse integrator | at most 2 mV | 0.030 | 0.069 | 0.017 | 0.024 | 0.080 | 0.078 |
| bus_phase | at least 80 ns | 83.01 | 90.61 | 88.96 | 86.02 | 87.87 | 88.53 |

Bold figures miss their row. The rows come from the ota bench (the OTA rows), the bias bench (ibias_headroom), the clkgen bench (the clock rows), the stability bench (both phase-margin rows), the settle bench (settling, slew and tail) and the testbus bench (both bus rows). The stability bench also prints the margin of OTA2 in the non-overlap gap, which has no row: 79.0, 65.9, 73.8, 68.1, 68.6 and 74.1 degrees in the order of the columns.

Bias and OTA figures that are set at DC repeat between corners that differ only in their passives, for example ss_cold and ss_cold_passives_low.

## Rows that miss

Two rows miss, five times in all, at three corners.

| Row | Corner | Figure | Limit | New at the crossing |
|---|---|---|---|---|
| slew_ratio | ss_hot_passives_low | 0.686 | 0.8 to 1.25 | yes |
| slew_ratio | ss_cold_passives_low | 0.795 | 0.8 to 1.25 | yes |
| ota_drive_ratio | ss_cold | 0.737 | 0.8 to 1.25 | no, the locked corner itself |
| ota_drive_ratio | ss_cold_passives_low | 0.737 | 0.8 to 1.25 | no, the figure of ss_cold |
| ota_drive_ratio | ss_hot_passives_low | 0.787 | 0.8 to 1.25 | no, the figure of ss_hot |

### The slew ratio with low capacitors at ss

Integrator 2 falls much faster than it rises once the capacitors are low. The settle bench at the neighbouring locked corners was run for comparison with `signoff sim signoff/auctra.toml settle --corner C --samples 0` on the same commit (ss_cold from the target).

| Corner | Passives | Rising, V/us | Falling, V/us | Ratio |
|---|---|---|---|---|
| ss_hot | high | 68.00 | 81.62 | 0.833 |
| ss_hot_passives_low | low | 89.02 | 129.69 | 0.686 |
| ss_cold | high | 76.34 | 81.68 | 0.935 |
| ss_cold_passives_low | low | 97.44 | 122.60 | 0.795 |
| ff_hot | low | 172.68 | 179.28 | 0.963 |
| ff_hot_passives_high | high | 122.50 | 123.31 | 0.993 |

The MIM capacitors fall by 20 percent from high to low, which alone would raise both slews by about 25 percent. The rising slew gains 31 percent at ss_hot and 28 percent at ss_cold, while the falling slew gains 59 and 50 percent.

To see why, a private copy of the settle deck put a 0 V source in OTA2's output and wrote the output current and VG2 (dev runs at ss_hot and ss_hot_passives_low, with a private configuration under build/dev, not committed). The copy gave the same slew figures as the bench. Currents are OTA2's output current, and VG2 is taken against its level just before P2.

| Corner | Step | 20 to 80 percent window, ns into P2 | Mean current in the window, uA | Peak current, uA | Largest VG2 excursion, mV |
|---|---|---|---|---|---|
| ss_hot | rising | 4.4 to 9.6 | 221 | 319 | -318 |
| ss_hot | falling | 3.5 to 8.0 | 277 | 383 | 235 |
| ss_hot_passives_low | rising | 4.0 to 7.9 | 225 | 312 | -323 |
| ss_hot_passives_low | falling | 3.1 to 6.0 | 333 | 384 | 249 |

The sunk current holds near its peak of 380 uA until VG2 has fallen to 130 to 160 mV, while the sourced current has already dropped from 312 uA to 213 uA at -110 mV. With high capacitors both windows reach well into the decay, so the averages stay close. With low capacitors the falling window ends inside the sunk plateau, and its mean current rises by 20 percent, while the rising window gains almost nothing. The cause is the OTA's drive, which sinks more than it sources at large inputs at ss. The ota bench shows the same asymmetry statically at ss_hot_passives_low, where its own slew_ratio figure is 0.771 at 0.3 V of input and ota_drive_ratio is 0.787 at 0.4 V. The passives-high locked corners hide it. Mending it needs the pull-up path to keep its current as the input falls back through 0.1 to 0.2 V, and the miss stays a case for the OTA until then. ff_hot_low_supply, at 0.843, is the next closest crossing to the lower limit.

### The static drive ratio at ss

ota_drive_ratio is the sourced over the sunk current with the OTA's output held at AG, a DC figure that the passives do not touch. The crossings repeat the figures of the locked corners, 0.737 at ss_cold and 0.787 at ss_hot, both at 0.4 V of input. A dev run of `signoff sim signoff/auctra.toml ota --corner ss_hot --samples 0` gave 0.787 to 0.973, the same as ss_hot_passives_low. These misses belong to the locked corners and are described in the design notes, in the section on the repaired class-AB drive.

### Thin margins

Three rows hold with little to spare at ff_hot_low_supply. OTA supply rejection is 60.56 dB against 60 dB. It is 64.86 dB at ff_hot_passives_high and 61.80 dB at ff_hot_low_supply_passives_high, so the lower supply costs about 3 dB of it. The least OTA loop margin is 61.6 degrees against 60 degrees, and it follows the low capacitors rather than the supply (68.8 degrees with high capacitors at the same supply). The locked ff_hot holds 60.89 degrees in the design notes. The shortest clock gap is 6.39 ns against 5 ns, the shortest of the corners run here. Low capacitors take it from 8.08 to 6.39 ns at 1.7 V, and the lower supply takes it from 8.92 to 8.08 ns with high capacitors, which fits a current-starved delay whose switching threshold falls with the supply.

## Not run

No mismatch sample was run at a crossing. The whole-filter benches (passband, corner, response, ripple, supply, startup, offset and thd) were not run at the crossings. The locked corners tt, ss_hot and ff_hot are not part of the target, and only the settle runs at ss_hot and ff_hot and the ota run at ss_hot above were made for comparison.
