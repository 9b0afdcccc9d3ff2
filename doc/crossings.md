# Crossing corners

Besides typical, the locked corners pair slow transistors with high capacitors at 1.7 V and fast transistors with low capacitors at 1.9 V, so that each extreme stresses the filter in one direction. The specification's ranges (1.7 to 1.9 V, -40 to 85 C) also allow the other pairings, and a block can fail there while every locked corner passes. Fast transistors at low supply and cold combine the fast corner's drive with the least headroom, and slow transistors with low passives drive lighter loads with their weakest currents. Every row therefore holds at the 16 crossings of process (ss, ff), supply (1.7, 1.9 V), temperature (-40, 85 C) and passives (low, high), named PROCESS_SUPPLY_TEMPERATURE_PASSIVES, for example ff_1v7_cold_high.

## Where the crossings run

| Where | Benches | Rows |
|---|---|---|
| signoff/crossings.toml, in CI | settle, drive, ota | settling, both slews and their ratio, the tail, and every OTA row of the filter's configuration |
| `make crossings` (runs/crossings.toml), outside CI | testbus, clkgen, stability, bias at the 16 crossings; ripple at the four ss, -40 C crossings | the bus, clock, loop-margin and headroom rows, and ripple rejection |

Three crossings repeat a locked corner under their own names: ss_1v7_cold_high is ss_cold, ss_1v7_hot_high is ss_hot and ff_1v9_hot_low is ff_hot. The filter holds no resistors, so the passive corner moves only the MIM capacitors, 2.231 fF/um2 when high and 1.778 fF/um2 when low. The drive bench holds no capacitor, so each pair of passive crossings gives one drive result.

## Running them

Run this from the project's root:

```
make crossings
```

The target builds the controller and the OTA layout, then runs each bench of the second row above as

```
signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0
```

It takes each bench's corners in sequence, because two runs of one bench share a run folder, and runs each ripple crossing in a private copy of the tree under build/crossings. CROSSING_JOBS sets how many runs go at once (two by default). Progress goes to the terminal, each run's output to build/crossings/BENCH.CORNER.log, the row verdicts to build/crossings/rows.txt and each exit status to build/crossings/status.txt. A missed row is printed and counted, while a run that gives no figure fails the target. With CROSSING_JOBS=4 the run of commit a120830 took 21 minutes on a shared eight-core machine, its longest runs being testbus (about 50 s) and ripple (about 5 minutes).

## Results of make crossings

Every figure below comes from `make crossings CROSSING_JOBS=4` on the circuits of commit a120830, with both OTAs from the Magic extraction of the drawn core and the other blocks as schematics with junction areas and estimated wire loads. No mismatch sample was run. All 148 rows were met.

| Crossing | Bus error, mV | Shortest bus phase, ns | Gap, ns | Longest gap, ns | Early-phase lead, ns | PS and PA overlap, ns | Phase margin, least, deg | Margin with the ADC released, deg | IBIAS headroom, V | Ripple rejection, dB |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v7_cold_low | 0.022 | 84.82 | 11.19 | 11.30 | 8.20 | 0 | 69.41 | 81.73 | 0.935 | 57.08 |
| ss_1v7_cold_high | 0.029 | 82.37 | 13.95 | 14.52 | 10.93 | 0 | 74.66 | 89.88 | 0.935 | 49.89 |
| ss_1v7_hot_low | 0.010 | 87.91 | 7.99 | 8.23 | 5.64 | 0 | 65.95 | 70.33 | 0.987 | |
| ss_1v7_hot_high | 0.018 | 85.49 | 9.92 | 10.60 | 7.52 | 0 | 71.27 | 77.38 | 0.987 | |
| ss_1v9_cold_low | 0.022 | 85.58 | 10.62 | 10.70 | 7.94 | 0 | 68.23 | 68.26 | 1.135 | 49.20 |
| ss_1v9_cold_high | 0.029 | 82.60 | 13.32 | 13.91 | 10.59 | 0 | 73.33 | 74.96 | 1.135 | 48.98 |
| ss_1v9_hot_low | 0.009 | 87.59 | 8.26 | 8.51 | 5.89 | 0 | 65.35 | 65.35 | 1.186 | |
| ss_1v9_hot_high | 0.016 | 85.10 | 10.28 | 10.99 | 7.89 | 0 | 70.76 | 71.99 | 1.186 | |
| ff_1v7_cold_low | 0.020 | 89.03 | 7.34 | 7.72 | 5.72 | 0 | 68.28 | 70.41 | 0.970 | |
| ff_1v7_cold_high | 0.028 | 86.39 | 9.51 | 9.64 | 7.60 | 0 | 73.13 | 76.75 | 0.970 | |
| ff_1v7_hot_low | 0.007 | 90.62 | 6.02 | 6.18 | 4.36 | 0 | 64.96 | 66.09 | 1.022 | |
| ff_1v7_hot_high | 0.011 | 88.98 | 7.63 | 7.69 | 5.83 | 0 | 70.18 | 72.67 | 1.022 | |
| ff_1v9_cold_low | 0.020 | 88.71 | 7.61 | 8.01 | 5.91 | 0 | 67.07 | 67.07 | 1.169 | |
| ff_1v9_cold_high | 0.028 | 86.68 | 9.88 | 10.02 | 7.90 | 0 | 72.89 | 73.16 | 1.169 | |
| ff_1v9_hot_low | 0.209 | 89.32 | 6.44 | 6.63 | 4.74 | 0 | 63.74 | 63.74 | 1.222 | |
| ff_1v9_hot_high | 0.081 | 88.72 | 8.16 | 8.23 | 6.33 | 0 | 69.95 | 70.18 | 1.222 | |

Limits: bus error at most 2 mV, bus phase at least 80 ns, gap 5 to 15 ns, lead at least 1 ns, overlap 0, both margins at least 60 degrees, headroom at least 0.4 V, ripple rejection at least 40 dB. The tightest are the longest gap at ss, 1.7 V, -40 C with the passives high (14.52 ns against 15) and the loop margin at ff, 1.9 V, 85 C with the passives low (63.74 degrees).

Before the early switches' gate drive moved to VSW, the ripple bench gave 39.31 dB at ss_1v7_cold_high and 39.90 dB at ss_1v7_cold_low (dev runs of commit eef9807).

## Results in CI

CI_TABLE

## Not run

No mismatch sample was run at a crossing. The whole-filter benches other than ripple (passband, corner, response, supply, startup, offset, thd, slewtest and model) were not run at the crossings, and ripple only at the four ss, -40 C crossings. The locked corners tt, ss_hot and ff_hot are not part of the target.
