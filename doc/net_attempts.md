# Summing paths and their gate drive

Each branch of the network reaches its summing node through a transmission gate: a native nfet_03v3_nvt (W = 2 um, L = 0.5 um) with its gate on P1E or P2E, and an lvt PMOS (W = 4 um, L = 0.35 um) in a well on VSW with its gate on P1EB or P2EB. The top plate returns to AG through a native NMOS alone (W = 4 um, L = 0.5 um). The early phases swing from VSS to VSW, which the bias generator makes as one native diode's Vgs over AG, fed with 10 uA from a long PMOS source on VBP. No early gate and no summing-path well is on VDD. This note records what was run on that block after commit 29f5600, and what you need to repeat it. Every figure is from the schematic with the extracted OTA core, in dev runs outside CI (`--samples 0`).

| Device | Gate | Size, um | Carries |
|---|---|---|---|
| summing NMOS | P1E or P2E, VSS to VSW | 2 / 0.5, native | a top plate below AG |
| summing PMOS | P1EB or P2EB, VSS to VSW, well on VSW | 4 / 0.35, lvt | a top plate above AG |
| AG NMOS | P1E or P2E | 4 / 0.5, native | the top plate's return to AG |
| VSW source | VBP | 24 / 4, lvt PMOS | 10 uA into the diode |
| VSW diode | VSW | 1.5 / 0.9, native | sets VSW one Vgs over AG |

## Tools

scripts/settle_paths.py copies a tree into build/dev/settle_paths/, makes its settle deck also write VG2, the stimulus top plate (node `right`), its bottom plate and AG, runs `signoff sim` on each copy, and prints the peak VG2 excursions, the top plate's extremes and the settle figures as a table. `--variant` applies a diagnostic edit to every copy: `symmetric-ota` puts a behavioural transconductor in place of OTA2 (650 uA tanh(4.05 V), odd in its input, 250 uA at 0.1 V and 600 uA at 0.4 V), `ideal-signal-switches` replaces the stimulus's signal-side gates with 300 Ohm switches that inject no charge, and `source-10` feeds the stimulus from 10 Ohm. The variants are diagnostics, never a bench.

scripts/switch_probe.py prints the 10 mV resistance of the signal-side and summing-side gates from 0.3 to 1.5 V at five corners, with VSW from the bias generator.

## Summing-node excursions

Command: `python3 scripts/settle_paths.py --tree before=<checkout of eef9807> --tree net=. --corners tt,ff_1v7_cold_high`. The rising step pulls VG2 below AG, the falling step pushes it above.

| Tree | Corner | VG2 below AG, rising, mV | VG2 above AG, falling, mV | Top plate min, rising, V | Top plate max, falling, V | Rising, V/us | Falling, V/us | Ratio | Settling, ns | Tail, mV |
|---|---|---|---|---|---|---|---|---|---|---|
| before | tt | 341 | 290 | 0.349 | 1.531 | 202.5 | 168.5 | 1.202 | 27.1 | 0.006 |
| before | ff_1v7_cold_high | 339 | 286 | 0.422 | 1.524 | 174.7 | 124.8 | 1.400 | 23.5 | 0.005 |
| net | tt | 328 | 302 | 0.222 | 1.549 | 197.9 | 169.7 | 1.166 | 28.1 | 0.006 |
| net | ff_1v7_cold_high | 327 | 302 | 0.252 | 1.560 | 169.7 | 124.8 | 1.359 | 21.5 | 0.002 |

The transmission gate brings the two excursions from 51 to 26 mV apart at tt and from 53 to 25 mV apart at ff, 1.7 V, -40 C, and the ratio from 1.202 to 1.166 and from 1.400 to 1.359. On the falling step the summing PMOS's drain sits up to 0.3 V above its well (1.55 V against VSW at 1.25 V at tt), briefly and low enough that the tail stays at 0.006 mV. The rest of the difference does not come from the summing path. The next table isolates the network and the stimulus from the OTA (`--variant symmetric-ota`, and for the last rows `--variant ideal-signal-switches` as well).

| Tree | Corner | VG2 below AG, rising, mV | VG2 above AG, falling, mV | Top plate min, rising, V | Top plate max, falling, V | Rising, V/us | Falling, V/us | Ratio | Settling, ns | Tail, mV |
|---|---|---|---|---|---|---|---|---|---|---|
| before_symmetric | tt | 209 | 165 | 0.348 | 1.515 | 86.1 | 79.2 | 1.086 | 20.0 | 0.014 |
| before_symmetric | ff_1v7_cold_high | 217 | 176 | 0.422 | 1.508 | 80.9 | 75.0 | 1.078 | 21.0 | 0.015 |
| net_symmetric | tt | 197 | 181 | 0.222 | 1.548 | 83.7 | 80.2 | 1.044 | 20.5 | 0.023 |
| net_symmetric | ff_1v7_cold_high | 208 | 193 | 0.252 | 1.551 | 79.0 | 75.0 | 1.053 | 21.4 | 0.017 |
| net_isolated | tt | 197 | 193 | 0.131 | 1.902 | 83.2 | 83.2 | 1.001 | 19.9 | 0.023 |
| net_isolated | ff_1v7_cold_high | 207 | 202 | 0.151 | 1.924 | 78.0 | 76.7 | 1.017 | 21.1 | 0.017 |
| net_isolated | ss_hot | 190 | 189 | 0.132 | 1.845 | 71.1 | 72.8 | 0.977 | 23.7 | 0.034 |
| net_isolated | ff_hot | 198 | 188 | 0.127 | 1.882 | 94.5 | 93.5 | 1.010 | 17.8 | 0.025 |

With a symmetric OTA the network and stimulus give 1.04 to 1.05, against 1.08 to 1.09 before. With the stimulus's signal-side gates ideal as well, the summing path alone gives 0.977 to 1.017, so it conducts alike for charge on either side of AG at every corner tried. The remaining few percent come from the stimulus's signal-side gate, a copy of the network's (NMOS lvt 4.5 / 0.15 and PMOS lvt 12 / 0.35 on P2 and P2B). The stimulus swings its bottom plate to 0.325 and 1.475 V, where that gate has 0.19 and 0.41 kOhm at tt (table below), so the rising step's charge arrives faster.

## What sets the ratio

The settle ratio sits between the OTA's own static drive ratios at 0.1 V and at 0.4 V of input at every corner and crossing below (drive bench, `signoff sim runs/crossings.toml drive --corner C --samples 0`; the drive bench has no capacitor, so the passive corner does not move it). VG2 peaks at about 0.3 V in the settle bench, so the OTA's ratio at large inputs decides it. At ff and -40 C the OTA sources 1.46 times what it sinks at 0.4 V, which is the case of entry 28 of the design review, in the OTA and its VNTRI clamp.

| Corner | Settle ratio | OTA ratio at 0.1 V | OTA ratio at 0.4 V |
|---|---|---|---|
| tt | 1.166 | 1.014 | 1.218 |
| ss_hot | 1.073 | 0.995 | 1.123 |
| ss_cold | 1.184 | 1.031 | 1.241 |
| ff_hot | 1.070 | 0.998 | 1.253 |
| ss_1v7_cold_low | 1.216 | 1.031 | 1.241 |
| ss_1v7_cold_high | 1.184 | 1.031 | 1.241 |
| ss_1v7_hot_low | 1.087 | 0.995 | 1.123 |
| ss_1v7_hot_high | 1.073 | 0.995 | 1.123 |
| ss_1v9_cold_low | 1.119 | 1.033 | 1.169 |
| ss_1v9_cold_high | 1.184 | 1.033 | 1.169 |
| ss_1v9_hot_low | 1.030 | 0.991 | 1.111 |
| ss_1v9_hot_high | 1.089 | 0.991 | 1.111 |
| ff_1v7_cold_low | 1.378 | 1.188 | 1.465 |
| ff_1v7_cold_high | 1.359 | 1.188 | 1.465 |
| ff_1v7_hot_low | 1.156 | 1.005 | 1.261 |
| ff_1v7_hot_high | 1.155 | 1.005 | 1.261 |
| ff_1v9_cold_low | 1.274 | 1.124 | 1.343 |
| ff_1v9_cold_high | 1.330 | 1.124 | 1.343 |
| ff_1v9_hot_low | 1.070 | 0.998 | 1.253 |
| ff_1v9_hot_high | 1.130 | 0.998 | 1.253 |

Two runs with the real OTA confirm that the path no longer sets the figure (private copies, edits by hand):

| Change | tt ratio | ff_1v7_cold_high ratio | Note |
|---|---|---|---|
| none (this branch) | 1.166 | 1.359 | |
| every summing gate on VG2 four times wider, stimulus too | 1.186 | 1.390 | settling 41.2 and 35.1 ns, tail 0.171 and 0.093 mV, from the wider wells on VSW |
| stimulus fed from 10 Ohm (`--variant source-10`) | 1.157 | 1.377 | charge arrives at once |
| signal-side PMOS 24 um in the network and the stimulus, P1B and P2B drivers doubled | 1.156 | 1.341 | also ss_hot 1.051 (1.073), ss_cold 1.167 (1.184), ff_hot 1.087 (1.070), ff_1v9_cold_low 1.275 (1.274) |

The signal-side PMOS at 24 um makes that gate's resistance alike on both sides of AG at every corner (next table), but with the real OTA it moves the ratio by -0.02 to +0.02 and doubles the load on P1B and P2B, whose alignment with P1 and P2 the ripple row depends on. It was not adopted. The signal-side gates and their drivers lie outside the summing path, and the change would first need the ripple bench, which was not run with it.

Command: `python3 scripts/switch_probe.py`, then `python3 scripts/switch_probe.py --signal-pmos-w 24`. Resistance in kOhm.

| Corner | Gate | 0.30 V | 0.45 V | 0.60 V | 0.75 V | 0.90 V | 1.05 V | 1.20 V | 1.35 V | 1.50 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | signal, PMOS 12 um | 0.19 | 0.23 | 0.27 | 0.33 | 0.45 | 0.64 | 0.58 | 0.48 | 0.41 |
| tt, VSW 1.274 V | summing, PMOS 4 um | 1.12 | 1.23 | 1.28 | 1.28 | 1.27 | 1.30 | 1.43 | 1.41 | 1.22 |
| ss_hot | signal, PMOS 12 um | 0.28 | 0.35 | 0.45 | 0.61 | 0.90 | 0.92 | 0.71 | 0.58 | 0.50 |
| ss_hot, VSW 1.299 V | summing, PMOS 4 um | 1.51 | 1.65 | 1.70 | 1.67 | 1.63 | 1.62 | 1.69 | 1.69 | 1.49 |
| ss_cold | signal, PMOS 12 um | 0.19 | 0.23 | 0.33 | 0.64 | 1.51 | 0.97 | 0.64 | 0.49 | 0.41 |
| ss_cold, VSW 1.330 V | summing, PMOS 4 um | 0.86 | 0.97 | 1.12 | 1.27 | 1.33 | 1.41 | 1.63 | 1.45 | 1.21 |
| ff_hot | signal, PMOS 12 um | 0.19 | 0.21 | 0.23 | 0.25 | 0.30 | 0.37 | 0.47 | 0.47 | 0.41 |
| ff_hot, VSW 1.222 V | summing, PMOS 4 um | 1.27 | 1.29 | 1.27 | 1.24 | 1.22 | 1.23 | 1.30 | 1.36 | 1.22 |
| ff_1v7_cold_high | signal, PMOS 12 um | 0.15 | 0.18 | 0.22 | 0.30 | 0.49 | 0.59 | 0.46 | 0.37 | 0.32 |
| ff_1v7_cold_high, VSW 1.252 V | summing, PMOS 4 um | 0.74 | 0.82 | 0.88 | 0.90 | 0.93 | 0.99 | 1.19 | 1.12 | 0.96 |
| tt | signal, PMOS 24 um | 0.19 | 0.23 | 0.26 | 0.29 | 0.33 | 0.35 | 0.29 | 0.24 | 0.20 |
| ss_hot | signal, PMOS 24 um | 0.28 | 0.35 | 0.42 | 0.49 | 0.55 | 0.46 | 0.36 | 0.29 | 0.25 |
| ss_cold | signal, PMOS 24 um | 0.19 | 0.23 | 0.33 | 0.61 | 0.88 | 0.48 | 0.32 | 0.24 | 0.20 |
| ff_hot | signal, PMOS 24 um | 0.19 | 0.20 | 0.21 | 0.22 | 0.23 | 0.24 | 0.26 | 0.24 | 0.21 |
| ff_1v7_cold_high | signal, PMOS 24 um | 0.15 | 0.18 | 0.22 | 0.26 | 0.32 | 0.30 | 0.23 | 0.19 | 0.16 |

A few diagnostic runs with a symmetric OTA also sized the summing PMOS (hand edits of private copies). At 6 um the ratio was 0.996 to 1.055 and at 8 um 0.992 to 1.076 over ss_hot, ss_cold, ff_hot and ss_1v7_hot_low, against 1.019 to 1.053 at 4 um, so widening moves the corners apart and adds well junction on VG2. The size stays at 4 um.

## Settle bench at every corner

Command: `signoff sim signoff/auctra.toml settle --corner C --samples 0` at the locked corners, `signoff sim signoff/crossings.toml settle --corner C --samples 0` at the crossings. Limits: each slew at least 60 V/us, ratio 0.8 to 1.25, settling at most 80 ns, tail at most 1 mV.

| Corner | Settling, ns | Rising, V/us | Falling, V/us | Ratio | Tail, mV |
|---|---|---|---|---|---|
| tt | 28.1 | 197.9 | 169.7 | 1.166 | 0.0057 |
| ss_hot | 27.1 | 85.7 | 79.9 | 1.073 | 0.0162 |
| ss_cold | 29.5 | 100.8 | 85.2 | 1.184 | 0.0019 |
| ff_hot | 19.3 | 277.6 | 259.6 | 1.070 | 0.0224 |
| ss_1v7_cold_low | 25.0 | 136.2 | 112.0 | 1.216 | 0.0021 |
| ss_1v7_cold_high | 29.5 | 100.8 | 85.2 | 1.184 | 0.0019 |
| ss_1v7_hot_low | 29.3 | 116.8 | 107.5 | 1.087 | 0.0150 |
| ss_1v7_hot_high | 27.1 | 85.7 | 79.9 | 1.073 | 0.0162 |
| ss_1v9_cold_low | 20.8 | 268.3 | 239.7 | 1.119 | 0.0020 |
| ss_1v9_cold_high | 29.2 | 212.3 | 179.4 | 1.184 | 0.0021 |
| ss_1v9_hot_low | 25.6 | 202.6 | 196.6 | 1.030 | 0.0146 |
| ss_1v9_hot_high | 33.8 | 160.2 | 147.2 | 1.089 | 0.0148 |
| ff_1v7_cold_low | 22.9 | 228.7 | 166.0 | 1.378 | 0.0025 |
| ff_1v7_cold_high | 21.5 | 169.7 | 124.8 | 1.359 | 0.0023 |
| ff_1v7_hot_low | 25.7 | 191.2 | 165.3 | 1.156 | 0.0228 |
| ff_1v7_hot_high | 28.3 | 142.6 | 123.5 | 1.155 | 0.0244 |
| ff_1v9_cold_low | 20.1 | 383.9 | 301.4 | 1.274 | 0.0026 |
| ff_1v9_cold_high | 26.1 | 315.5 | 237.3 | 1.330 | 0.0024 |
| ff_1v9_hot_low | 19.3 | 277.6 | 259.6 | 1.070 | 0.0224 |
| ff_1v9_hot_high | 30.7 | 232.3 | 205.5 | 1.130 | 0.0237 |

The ratio misses at the four ff, -40 C crossings (best of them 1.274 at ff_1v9_cold_low, worst 1.378 at ff_1v7_cold_low). Every other figure holds at every corner.

## Stability, clock generator and bias

Command: `signoff sim signoff/auctra.toml BENCH --corner C --samples 0` at the locked corners and `signoff sim runs/crossings.toml BENCH --corner C --samples 0` at the crossings. Rows: phase_margin and phase_margin_adc_released at least 60 degrees, clock_gap 5 to 15 ns, clock_advance at least 1 ns, clock_select_overlap 0, ibias_headroom at least 0.4 V. The gap case (pm_gap_deg) is printed and holds no row. Every row holds at every corner and crossing below.

| Corner | Phase margin, deg | ADC released, deg | Gap case, deg | Gap, ns | Longest gap, ns | Advance, ns | PS and PA overlap, ns | Slowest phase edge, ns | VSW, V |
|---|---|---|---|---|---|---|---|---|---|
| tt | 69.8 to 83.5 | 71.3 | 65.6 | 8.64 | 8.72 | 1.71 | 0 | 2.78 | 1.234 |
| ss_hot | 71.3 to 84.6 | 77.5 | 73.3 | 9.68 | 10.37 | 1.65 | 0 | 2.21 | 1.253 |
| ss_cold | 74.9 to 90.2 | 90.2 | 87.6 | 13.69 | 14.27 | 2.47 | 0 | 3.95 | 1.296 |
| ff_hot | 64.4 to 81.0 | 64.4 | 57.9 | 6.41 | 6.59 | 1.45 | 0 | 2.59 | 1.177 |
| ss_1v7_cold_low | 69.8 to 84.3 | 82.2 | 78.1 | 11.01 | 11.12 | 2.46 | 0 | 5.02 | 1.295 |
| ss_1v7_cold_high | 74.9 to 90.2 | 90.2 | 87.6 | 13.69 | 14.27 | 2.47 | 0 | 3.95 | 1.296 |
| ss_1v7_hot_low | 66.0 to 81.7 | 70.5 | 65.4 | 7.83 | 8.07 | 1.65 | 0 | 2.82 | 1.252 |
| ss_1v7_hot_high | 71.3 to 84.6 | 77.5 | 73.3 | 9.68 | 10.37 | 1.65 | 0 | 2.21 | 1.253 |
| ss_1v9_cold_low | 68.8 to 83.1 | 69.0 | 62.6 | 10.50 | 10.60 | 2.39 | 0 | 5.67 | 1.299 |
| ss_1v9_cold_high | 73.8 to 85.5 | 75.5 | 70.1 | 13.16 | 13.74 | 2.39 | 0 | 4.47 | 1.300 |
| ss_1v9_hot_low | 65.7 to 81.4 | 65.7 | 59.2 | 8.14 | 8.36 | 1.71 | 0 | 3.08 | 1.256 |
| ss_1v9_hot_high | 70.9 to 84.2 | 72.2 | 66.7 | 10.13 | 10.82 | 1.72 | 0 | not kept | 1.258 |
| ff_1v7_cold_low | 69.3 to 83.1 | 71.6 | 65.9 | 7.32 | 7.64 | 1.77 | 0 | 4.07 | 1.217 |
| ff_1v7_cold_high | 74.0 to 85.5 | 77.6 | 73.1 | 9.40 | 9.56 | 1.77 | 0 | 3.04 | 1.219 |
| ff_1v7_hot_low | 65.4 to 81.1 | 66.6 | 60.8 | 5.96 | 6.13 | 1.32 | 0 | 2.46 | 1.173 |
| ff_1v7_hot_high | 70.6 to 83.9 | 73.1 | 68.2 | 7.53 | 7.58 | 1.32 | 0 | 1.75 | 1.175 |
| ff_1v9_cold_low | 68.3 to 82.9 | 68.3 | 61.7 | 7.59 | 7.98 | 1.81 | 0 | 4.36 | 1.220 |
| ff_1v9_cold_high | 73.7 to 85.2 | 74.1 | 68.6 | 9.82 | 9.97 | 1.81 | 0 | 3.26 | 1.222 |
| ff_1v9_hot_low | 64.4 to 81.0 | 64.4 | 57.9 | 6.41 | 6.59 | 1.45 | 0 | 2.59 | 1.177 |
| ff_1v9_hot_high | 70.4 to 83.8 | 70.7 | 65.0 | 8.10 | 8.18 | 1.45 | 0 | 1.84 | 1.178 |

The slowest phase edge (10 to 90 percent) is the rise of P1E or P2E at every corner where it was read, 1.75 to 5.67 ns against 0.5 to 1.0 ns for their fall. The clock generator's bench loads each early phase with 0.2 pF, about four times the network's gates on it, and each rise draws that charge from VSW's 1.6 pF store, so the last 10 percent of the edge waits for the 10 uA source to restore VSW. No row holds this edge, and the gaps and the advance hold. The edge at ss_1v9_hot_high was not kept, because its run was cut short and its rows come from an earlier run of the same tree. VSW is the clock generator bench's mean, with its switching load.

| Corner | IBIAS headroom, V | VBN, V | VBP, V | Bias supply current, uA |
|---|---|---|---|---|
| tt | 1.082 | 0.723 | 1.062 | 34.7 |
| ss_hot | 0.987 | 0.717 | 0.960 | 34.1 |
| ss_cold | 0.935 | 0.765 | 0.803 | 31.9 |
| ff_hot | 1.222 | 0.688 | 1.308 | 37.3 |

## VSW

The source must stay saturated at 1.7 V. An operating point of the bias generator alone (10 uA into IBIAS, AG at 0.9 V, no switching load) gives the margins below.

| Corner | VSW, V | VDD - VSW at 1.7 V, V | Source Vdsat, V | Source current, uA |
|---|---|---|---|---|
| tt | 1.272 | 0.428 | 0.235 | 10.3 |
| ss_hot | 1.299 | 0.401 | 0.261 | 10.9 |
| ss_cold | 1.330 | 0.370 | 0.185 | 10.3 |
| ff_hot (at 1.7 V) | 1.219 | 0.481 | 0.282 | 10.4 |
| ff_1v7_cold_high | 1.252 | 0.448 | 0.204 | 9.6 |

In the settle bench VSW dips by about 30 mV when P2E rises (1.267 to 1.238 V at tt, 1.212 to 1.180 V at ff_hot) and recovers in about 30 ns, because only the 10 uA source recharges the 1.6 pF store once the diode turns off. The runs above show no effect of it on the ratio.

The startup bench at tt was run once in a private copy that also writes VSW (`signoff sim signoff/auctra.toml startup --corner tt --samples 0`): time 0.41 us, V1 0.12 mV and V2 13.2 mV from AG, VBN 0.723 V, 205.3 uA. VSW follows the ramp (0.84 V at 6 us with VDD at 1.08 V) and its period mean is within 20 mV of its final 1.263 V from 9.8 us, with VDD - VSW at least 0.525 V after the ramp.

## Not run

The ripple, offset and whole-filter gain benches were not run on this branch, since no circuit was changed. Mismatch samples (slew_ratio_mismatch) were not run. The startup bench ran at tt only.
