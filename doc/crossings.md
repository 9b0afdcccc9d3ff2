# Crossing corners

Besides typical, the locked corners pair slow transistors with high capacitors at 1.7 V and fast transistors with low capacitors at 1.9 V, so that each extreme stresses the filter in one direction. The specification's ranges (1.7 to 1.9 V, -40 to 85 C) also allow the other pairings, and a block can fail there while every locked corner passes. Fast transistors at low supply and cold combine the fast corner's drive with the least headroom, and slow transistors with low passives drive lighter loads with their weakest currents. Every row therefore holds at the 16 crossings of process (ss, ff), supply (1.7, 1.9 V), temperature (-40, 85 C) and passives (low, high), named PROCESS_SUPPLY_TEMPERATURE_PASSIVES, for example ff_1v7_cold_high.

## Where the crossings run

| Where | Benches | Rows |
|---|---|---|
| signoff/crossings.toml, in CI | settle, drive, ota | settling, both slews and their ratio, the tail, and every OTA row of the filter's configuration |
| `make crossings` (runs/crossings.toml), outside CI | testbus, buslow, bushigh, clkgen, stability, bias at the 16 crossings; ripple at the four ss, -40 C crossings | the bus, clock, loop-margin and headroom rows, and ripple rejection |

Three crossings repeat a locked corner under their own names: ss_1v7_cold_high is ss_cold, ss_1v7_hot_high is ss_hot and ff_1v9_hot_low is ff_hot. The passive corner moves the MIM capacitors, 2.231 fF/um2 when high and 1.778 fF/um2 when low, and the filter's one resistor, the test-bus mux's poly resistor, 12.1 to 12.8 kOhm when high and 9.1 to 9.6 kOhm when low from -40 to 85 C. The drive bench holds no capacitor, so each pair of passive crossings gives one drive result.

## Running them

Run this from the project's root:

```
make crossings
```

The target builds the controller and the OTA layout, then runs each bench of the second row above as

```
signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0
```

It takes each bench's corners in sequence, because two runs of one bench share a run folder, and runs each ripple crossing in a private copy of the tree under build/crossings. CROSSING_JOBS sets how many runs go at once (two by default). Progress goes to the terminal, each run's output to build/crossings/BENCH.CORNER.log, the row verdicts to build/crossings/rows.txt and each exit status to build/crossings/status.txt. A missed row is printed and counted, while a run that gives no figure fails the target. With CROSSING_JOBS=4 the run of commit a120830 took 21 minutes on a shared eight-core machine, its longest runs being testbus (about 50 s) and ripple (about 5 minutes). The two pad benches add 32 runs of about 50 s each.

## Results of make crossings

The clock, headroom and ripple figures below come from `make crossings CROSSING_JOBS=4` on the circuits of commit a120830. The bus figures and the phase margins come from the target's own command for the testbus, buslow, bushigh and stability benches, run on the circuits of commit 43a182f outside the target, which feed the test-bus pad through its resistor, and the margins there were the same as at a120830. Both OTAs are the Magic extraction of the drawn core and the other blocks are schematics with junction areas and estimated wire loads. No mismatch sample was run. Every row was met. The pad columns are the two pad benches, integrator 1 from a pad at VSS and integrator 2 from a pad at VDD.

| Crossing | Bus error, mV | Pad from VSS, mV | Pad from VDD, mV | Shortest bus phase, ns | Gap, ns | Longest gap, ns | Early-phase lead, ns | PS and PA overlap, ns | Phase margin, least, deg | Margin with the ADC released, deg | IBIAS headroom, V | Ripple rejection, dB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v7_cold_low | 0.022 | 0.001 | 0.001 | 85.06 | 11.19 | 11.30 | 8.20 | 0 | 69.41 | 81.73 | 0.935 | 57.08 |
| ss_1v7_cold_high | 0.030 | 0.025 | 0.009 | 82.51 | 13.95 | 14.52 | 10.93 | 0 | 74.66 | 89.88 | 0.935 | 49.89 |
| ss_1v7_hot_low | 0.012 | 0.000 | 0.014 | 87.91 | 7.99 | 8.23 | 5.64 | 0 | 65.95 | 70.33 | 0.987 | |
| ss_1v7_hot_high | 0.035 | 0.052 | 0.008 | 86.29 | 9.92 | 10.60 | 7.52 | 0 | 71.27 | 77.38 | 0.987 | |
| ss_1v9_cold_low | 0.022 | 0.001 | 0.001 | 85.88 | 10.62 | 10.70 | 7.94 | 0 | 68.23 | 68.26 | 1.135 | 49.20 |
| ss_1v9_cold_high | 0.029 | 0.025 | 0.008 | 81.51 | 13.32 | 13.91 | 10.59 | 0 | 73.33 | 74.96 | 1.135 | 48.98 |
| ss_1v9_hot_low | 0.010 | 0.000 | 0.015 | 86.75 | 8.26 | 8.51 | 5.89 | 0 | 65.35 | 65.35 | 1.186 | |
| ss_1v9_hot_high | 0.024 | 0.046 | 0.004 | 84.67 | 10.28 | 10.99 | 7.89 | 0 | 70.76 | 71.99 | 1.186 | |
| ff_1v7_cold_low | 0.021 | 0.001 | 0.000 | 89.02 | 7.34 | 7.72 | 5.72 | 0 | 68.28 | 70.41 | 0.970 | |
| ff_1v7_cold_high | 0.034 | 0.025 | 0.012 | 86.39 | 9.51 | 9.64 | 7.60 | 0 | 73.13 | 76.75 | 0.970 | |
| ff_1v7_hot_low | 0.037 | 0.006 | 0.197 | 89.55 | 6.02 | 6.18 | 4.36 | 0 | 64.96 | 66.09 | 1.022 | |
| ff_1v7_hot_high | 0.030 | 0.063 | 0.208 | 88.98 | 7.63 | 7.69 | 5.83 | 0 | 70.18 | 72.67 | 1.022 | |
| ff_1v9_cold_low | 0.022 | 0.000 | 0.000 | 88.66 | 7.61 | 8.01 | 5.91 | 0 | 67.07 | 67.07 | 1.169 | |
| ff_1v9_cold_high | 0.031 | 0.023 | 0.012 | 85.89 | 9.88 | 10.02 | 7.90 | 0 | 72.89 | 73.16 | 1.169 | |
| ff_1v9_hot_low | 0.038 | 0.005 | 0.195 | 90.16 | 6.44 | 6.63 | 4.74 | 0 | 63.74 | 63.74 | 1.222 | |
| ff_1v9_hot_high | 0.035 | 0.048 | 0.211 | 88.24 | 8.16 | 8.23 | 6.33 | 0 | 69.95 | 70.18 | 1.222 | |

Limits: each bus error at most 2 mV, bus phase at least 80 ns, gap 5 to 15 ns, lead at least 1 ns, overlap 0, both margins at least 60 degrees, headroom at least 0.4 V, ripple rejection at least 40 dB. The tightest are the longest gap at ss, 1.7 V, -40 C with the passives high (14.52 ns against 15), the shortest bus phase at ss, 1.9 V, -40 C with the passives high (81.51 ns against 80) and the loop margin at ff, 1.9 V, 85 C with the passives low (63.74 degrees).

Before the early switches' gate drive moved to VSW, the ripple bench gave 39.31 dB at ss_1v7_cold_high and 39.90 dB at ss_1v7_cold_low (dev runs of commit eef9807).

## Results in CI

signoff/crossings.toml ran in the CI run of commit 43a182f and ended SIGNOFF PASS. The OTA is the Magic extraction of the drawn core, and the settle bench's other blocks are schematics. The slews and the ratio come from the settle bench, the gain, Gm, supply rejection and loop margin (the least of the ota bench's cases) from the ota bench, and the currents from the drive bench.

| Crossing | Settling, ns | Rising, V/us | Falling, V/us | Slew ratio | Tail, mV | OTA gain, dB | Gm, mS | OTA supply rejection, least, dB | Loop margin, least, deg | Up at 0.1 V, uA | Down at 0.1 V, uA | Up at 0.4 V, uA | Down at 0.4 V, uA | Drive ratios at 0.1 and 0.4 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v7_cold_low | 25.7 | 108.8 | 96.3 | 1.130 | 0.003 | 64.47 | 0.957 | 74.8 | 64.3 | 196.8 | 194.0 | 343.4 | 301.4 | 1.015 and 1.140 |
| ss_1v7_cold_high | 31.0 | 81.5 | 73.5 | 1.109 | 0.002 | 64.47 | 0.957 | 73.4 | 71.0 | 196.8 | 194.0 | 343.4 | 301.4 | 1.015 and 1.140 |
| ss_1v7_hot_low | 29.6 | 111.8 | 104.4 | 1.070 | 0.014 | 60.68 | 0.820 | 63.9 | 61.3 | 161.0 | 161.8 | 358.7 | 327.2 | 0.995 and 1.096 |
| ss_1v7_hot_high | 27.9 | 82.5 | 78.0 | 1.058 | 0.015 | 60.68 | 0.820 | 68.0 | 68.1 | 161.0 | 161.8 | 358.7 | 327.2 | 0.995 and 1.096 |
| ss_1v9_cold_low | 22.2 | 243.0 | 219.3 | 1.108 | 0.002 | 65.10 | 0.999 | 75.4 | 64.5 | 385.5 | 376.8 | 675.1 | 610.5 | 1.023 and 1.106 |
| ss_1v9_cold_high | 28.6 | 189.0 | 164.4 | 1.150 | 0.002 | 65.10 | 0.999 | 74.9 | 71.2 | 385.5 | 376.8 | 675.1 | 610.5 | 1.023 and 1.106 |
| ss_1v9_hot_low | 25.8 | 203.4 | 195.0 | 1.043 | 0.014 | 61.15 | 0.853 | 77.2 | 61.2 | 184.8 | 186.4 | 606.5 | 550.8 | 0.992 and 1.101 |
| ss_1v9_hot_high | 33.9 | 159.9 | 146.9 | 1.088 | 0.014 | 61.15 | 0.853 | 84.4 | 68.1 | 184.8 | 186.4 | 606.5 | 550.8 | 0.992 and 1.101 |
| ff_1v7_cold_low | 21.8 | 153.6 | 133.2 | 1.153 | 0.003 | 63.03 | 1.073 | 75.2 | 65.0 | 257.0 | 250.9 | 503.3 | 413.2 | 1.024 and 1.218 |
| ff_1v7_cold_high | 24.4 | 113.2 | 100.3 | 1.128 | 0.003 | 63.03 | 1.073 | 73.9 | 71.5 | 257.0 | 250.9 | 503.3 | 413.2 | 1.024 and 1.218 |
| ff_1v7_hot_low | 25.3 | 154.6 | 143.1 | 1.080 | 0.022 | 60.33 | 0.925 | 65.0 | 61.2 | 187.6 | 188.1 | 498.7 | 432.9 | 0.997 and 1.152 |
| ff_1v7_hot_high | 25.3 | 113.6 | 106.8 | 1.064 | 0.023 | 60.33 | 0.925 | 69.3 | 68.1 | 187.6 | 188.1 | 498.7 | 432.9 | 0.997 and 1.152 |
| ff_1v9_cold_low | 18.8 | 327.0 | 294.7 | 1.110 | 0.002 | 63.95 | 1.115 | 76.4 | 65.1 | 382.3 | 370.9 | 939.3 | 807.6 | 1.031 and 1.163 |
| ff_1v9_cold_high | 25.2 | 253.6 | 219.7 | 1.154 | 0.002 | 63.95 | 1.115 | 75.6 | 71.7 | 382.3 | 370.9 | 939.3 | 807.6 | 1.031 and 1.163 |
| ff_1v9_hot_low | 19.1 | 263.1 | 247.8 | 1.062 | 0.021 | 61.17 | 0.959 | 77.7 | 61.2 | 201.8 | 203.0 | 810.0 | 696.8 | 0.994 and 1.163 |
| ff_1v9_hot_high | 30.0 | 209.9 | 190.5 | 1.102 | 0.022 | 61.17 | 0.959 | 85.1 | 68.1 | 201.8 | 203.0 | 810.0 | 696.8 | 0.994 and 1.163 |

Limits: settling at most 80 ns, each slew at least 60 V/us, slew ratio 0.8 to 1.25, tail at most 1 mV, gain at least 60 dB, Gm at least 0.7 mS, supply rejection at least 60 dB, loop margin at least 60 degrees, currents at 0.1 V at least 150 uA and at 0.4 V at least 300 uA, drive ratios 0.8 to 1.25. The tightest are the sunk current at 0.4 V at ss, 1.7 V, -40 C (301.4 uA), the OTA gain at ff, 1.7 V, 85 C (60.33 dB) and the loop margin at the hot crossings (61.2 degrees). Before the repairs the slew ratio missed at the four ff, -40 C crossings (1.27 to 1.40), the OTA's supply rejection at ss, 1.7 V, 85 C with the passives low (57.32 dB) and the drive ratio at 0.4 V at ff, 1.7 V, -40 C (1.465).

## Not run

No mismatch sample was run at a crossing. The whole-filter benches other than ripple (passband, corner, response, supply, startup, offset, thd, slewtest and model) were not run at the crossings, and ripple only at the four ss, -40 C crossings. The locked corners tt, ss_hot and ff_hot are not part of the target.
