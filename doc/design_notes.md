# Auctra design notes

Each entry is a failure met while the filter was built, with its cause and its fix. Figures name the run that made them and come from the schematic (junction areas and estimated wire loads) unless stated otherwise. A run named `dev` was made outside CI with a private configuration under `build/dev/`, which is not committed.

## OTA2 rang in P1 once the ADC let go of VOUT

The ADC samples VOUT at the falling edge of P2 and then opens its switch, so OTA2 holds V2 through P1 with only its network and wires as load. The ota bench's hold case without the ADC capacitor and without any other load gave 45.4 degrees of phase margin at tt (`signoff sim signoff/auctra.toml ota --corner tt`, figure `pm_nohold_deg`), against 60 degrees required.

The network now switches a 2 pF hold capacitor C_H onto V2 during P1 only, so P2 settling does not see it. The stability bench holds the case as its own row, `phase_margin_adc_released`, which gave 90.2 degrees at tt (`signoff sim signoff/auctra.toml stability --corner tt`).

## The settle measurement picked the wrong P2

FRZ2 rises a few nanoseconds before the P2 that it holds, and the first measurement looked for the last P2 edge before the freeze. It took the P2 of the previous period, so the step seemed to take 230 ns and the tail seemed to be 599 mV at tt. The measurement now takes the P2 interval that is high through the middle of the freeze. A test places the freeze 3 ns after and 9 ns before the P2 edge. The same run then gave 29.9 ns and a tail of 0.013 mV.

## The controller stopped the whole-filter runs with a time reversal

With the controller under d_cosim, the testbus bench at tt stopped with "time reversal in Icarus Shim VPI" errors near clock edges. Icarus cannot step back, and ngspice calls it again up to a few hundred picoseconds earlier after it rejects a time step. Delaying the input bridge by 3 ns, beyond the decks' 2 ns step limit, left three such errors, so the step limit was not the cause. The shim accepts a call that is less than one tick early, so the wrapper now runs at 1 ns precision (`timescale 1ns / 1ns`), which the controller, having no delays of its own, does not notice. The next testbus run at tt had no error.

That run still failed the bus row in mode 10 (10.35 mV against 2 mV), because SEL2 rose on the same CLK edge as FRZ1 (9.602 us and 9.603 us), a cycle early, and joined the bus before the freeze had held V2. The same controller in a deck of its own, with no analog load and so no rejected steps, gave the two a cycle apart. The likely cause is a rejected time step: ngspice then hands back the previous input, the shim applies it in the same tick, and the clock edge is played twice. The wrapper now passes each pin through a 2 ns inertial delay, which swallows such a zero-width pulse. The controller deck then gave FRZ1 at 10.005 us and SEL2 at 10.205 us.

## The clock-generator bench gave no figure

ngspice reads `<` and `>` inside a `let` as file redirections, so the swap and freeze checks voided every run ("ambiguous input redirect"). They now use `lt` and `gt`. The same pass moved the normal-mode sample of the swap check into P2 and opened the freeze-length windows after the previous phase had fallen.

## The bus mode outlasted the testbus record

Mode 10 is entered at 9 us and left at 13 us, and the controller releases the freeze about 1 us after the code returns to 00. A record that ended at 13.5 us held no complete frozen P1, so the measurement failed. The record now runs to 15 us, which also puts the exit from mode 10 inside the shortest-phase figure.

## Supply ripple reached the output through the summing-node switches

The first network had W = 15 um lvt switches on both the AG and the summing side of each branch, with half-size dummies. The ripple bench at tt gave 38.2 dB against the specification's 40 dB (dev runs with a stub controller). Runs that removed one source at a time showed where the ripple came from: a clean clock-generator supply gave 49.0 dB, while clean OTA supplies (38.2 dB) and clean network wells (38.4 dB) changed nothing, so the charge that the switches inject with VDD dominated. The attempts and their figures at tt:

| Change | Ripple rejection, dB |
|---|---|
| none (W = 15 um everywhere, dummies on the top plates) | 38.2 |
| no dummies | 30.2 |
| dummies on the summing node instead | 35.5 |
| dummy size 0.7, 0.85, 1.0 of the switch | 40.2, 40.8, 40.4 |
| dummies driven by local inverters | 31.9 to 34.1 |
| every early switch halved | 40.8 |
| AG switches halved only | 33.3 |
| summing switches at W = 10, 7.5, 6 um | 43.9, 45.8, 43.7 |

The charge that the AG switch leaves on the top plate and the charge that the summing switch takes from the summing node both follow VDD with opposite signs, and they cancel best with the summing switch at half the AG switch. The network keeps that ratio.

## The early switches could not pass charge at ss_cold

With the lvt switches, the settle bench at ss_cold gave 98.8 ns, a falling slew of 8.3 V/us and a 12.4 mV tail (`signoff sim signoff/auctra.toml settle --corner ss_cold`, dev run). At 1.7 V and -40 C an nfet_01v8_lvt switch with its source at 0.9 V has 56 kOhm for W/L 6.7, and above 1 V it is off, so a top plate pushed above AG passes its charge only as fast as the switch leaks. The plan's budget of 2 kOhm from 0.6 to 1.2 V with W/L 18 cannot be met by an lvt NMOS at this corner. Every switch on AG or a summing node is now a native nfet_03v3_nvt (W = 4 um on AG, 2 um on the summing node, L = 0.5 um, half-size dummies), which has 0.6 kOhm at 0.9 V and 0.9 kOhm at 1.2 V at ss_cold for W = 4 um. The same bench then gave 43.3 ns and a 0.017 mV tail at ss_cold, and 34.7 ns at tt (dev run, `--samples 0`).

## The settle bench's stimulus branch was weaker than a network branch

The stimulus branch first had W = 6.3 um, L = 0.35 um switches, a third of the conductance of the network's summing switch. A falling step pushes the stimulus top plate above VG2, where the NMOS summing switch is the weak side, so the branch starved the falling step (30.9 V/us at tt against 87.5 V/us rising). The branch now copies the network's summing-side and AG-side switches with their dummies, and its signal-side transmission gates. The falling slew at tt became 49.6 V/us with the lvt network, and 69.4 V/us with the native switches.

## The bias start-up figure came out negative

The bias bench read each line's settling time from the end of the 10 us supply ramp. Every line tracks the rising rail to within 1 percent, so all had settled before the ramp ended and the figure was -0.05 us. It is now counted from the start of the ramp.

## The switch-injection term, measured with the dummies removed

The ripple and offset benches were run once at tt with every dummy taken out of a private copy of the network, outside CI (dev runs, native switches, `--samples 0`). The dummies are half-size copies of each AG and summing switch, placed on the top plates.

| Network | Ripple rejection, dB | Output offset, mV |
|---|---|---|
| with dummies | 44.9 | -7.04 |
| dummies removed | 51.6 | -5.56 |

With the native switches the dummies add more charge than they cancel, so the injection term is larger with them than without them. The half-size rule was set for lvt switches, whose channel charge splits about evenly at turn-off. The dummies stay as the plan draws them, and their size is a free parameter to revisit with the ripple bench, since both rows are met either way.

## Whole-filter runs cost twice their budget

A 55.5 us ripple run at tt took 768 s of CPU time, against the plan's 200 s for 60 us, and the whole of CI would have needed about 6 CPU-hours. The controller's d_cosim and bridges are XSPICE devices, and with any such device in a deck ngspice lowers its truncation tolerance (trtol) from 7 to 1, which adds timepoints everywhere in the analog network. The configuration now sets `xtrtol` to 7, ngspice's default for analog decks. The same ripple run then took 463 s and gave 44.8 dB against 45.7 dB, and the offset run gave -6.38 mV against -7.03 mV (dev runs at tt, the runs in parallel with others). A larger step limit (5 ns), method=gear and the KLU solver each saved under 10 percent, and reltol=1e-3 moved the offset by 1.2 mV, so none of them was taken.

## The integrator's slew rows miss at the corners

The settle bench delivers the charge of a 0.6 V output step through a 0.6 pF stimulus branch into integrator 2. The attempts are recorded below (dev runs of `signoff sim signoff/auctra.toml settle`, 8 mismatch samples at tt).

| Attempt | Rising, V/us | Falling, V/us | Ratio | Under mismatch at tt |
|---|---|---|---|---|
| first OTA, lvt network, stimulus switches W = 6.3 um L = 0.35 um | 87.5 (tt) | 30.9 (tt) | 2.83 (tt) | 2.53 to 3.21 |
| same OTA, native network, stimulus like the network | 87.1 (tt), 56.6 (ss_cold) | 69.4 (tt), 47.6 (ss_cold) | 1.25 (tt) | not run |
| flipped-voltage-follower shunts M8 at W = 4 um L = 0.5 um for a faster follower loop, VPTRI and VNTRI replicas resized | 80.6 (tt), 55.6 (ss_cold), 44.6 (ss_hot), 115.0 (ff_hot) | 72.1 (tt), 53.7 (ss_cold), 39.2 (ss_hot), 167.5 (ff_hot) | 1.12 (tt), 0.69 (ff_hot) | 0.64 to 1.31 |
| as the third, M8 at W = 6.4 um L = 0.8 um, MP4A at L = 0.3 um, MN5A back to L = 3.4 um | 64.6 (tt) | 63.7 (tt) | 1.01 (tt) | 0.74 to 1.13 |
| as the fourth, MP4A at L = 0.27 um | 69.9 (tt), 51.7 (ss_cold), 38.6 (ss_hot), 102.3 (ff_hot) | 64.0 (tt), 46.8 (ss_cold), 36.0 (ss_hot), 132.2 (ff_hot) | 1.09 (tt), 0.77 (ff_hot) | 0.79 to 1.22 |

In the first OTA the falling step had a slow tail: VG2 stayed 30 to 60 mV above AG for 20 ns, and a DC sweep of the OTA alone gave 40 uA sunk against 55 uA sourced at 50 mV of input. The falling step has two modes. Its charge arrives through the 1 kOhm stimulus source (the source impedance that every bench gives VIN), the transmission gate and the 2 um native summing switch with a tail of 2 to 3 ns, and the OTA's first pull-down surge ends near the 80 percent point. A crossing during the surge reads 80 to 160 V/us and one in the tail reads 53 to 72 V/us, and mismatch or the corner moves the crossing from one side to the other. With a 10 Ohm stimulus source in a private copy, the falling slew at tt rose from 64 to 98 V/us, so the stimulus drive sets much of the figure.

The design keeps the third attempt. It meets every OTA row, both phase-margin rows (67.4 degrees at ff_hot in the stability bench, 62.5 degrees in the ota bench) and the settling time (51.2 ns at ss_hot). The fifth attempt holds the mismatch samples better (one sample 0.008 outside the band) but lowers the slow-corner slew further, to 38.6 V/us at ss_hot, and leaves 0.722 mS of Gm at ss_hot against the 0.7 mS budget. At ss_hot the step is limited by linear settling at a Gm of about 0.74 mS together with the stimulus tail, not by the OTA's slew current (about 108 uA of the 220 uA available). slew_rise, slew_fall, slew_ratio and slew_ratio_mismatch stay on the open list with their best figures.

The first CI run (32 minutes on eight cores, eight simulations at once) still took 206 CPU-minutes, over the 180 that CI may use. Its clock-generator bench took about 410 s a corner, because ngspice caps the step at the 20 ps print step when no step limit is given. With a 0.2 ns limit the bench took 53 s at tt and its figures moved by under 2 ps. `make check` was also set to run at most four simulations at once, since the same offset run had taken 54 s alone and 69 s on average in the CI run. The second CI run (commit 0a9be5a, 52 minutes) still took 205 CPU-minutes, so sharing the cores had lengthened the wall time of each run but not its CPU time, and `make check` again leaves the number of simulations at once to signoff. The run of commit 29a49c0, eight at once again, took 27 minutes and 197 CPU-minutes. The excess over 180 CPU-minutes stays on the open list, and the whole-filter runs, at about twice their budget, are where it must be found.

## The drawn OTA core

layout/ota.py draws the OTA of circuit/ota.spice from layers with klayout.db, and `make layout` writes it to build/layout/ota.gds together with build/layout/ota.spice, the schematic less its wire-estimate capacitors, which LVS compares against. The GDS is not committed. `make picture` renders doc/ota_layout.png from it.

![OTA core layout](ota_layout.png)

The device table at the top of the script holds each device's model, nets, total W and L, finger count and matching group, copied from circuit/ota.spice. When the OTA is resized, you edit the table and rerun `make layout`. Every coordinate is computed from the table and from the drawing values below it, so nothing else needs to change. A new device only needs a group that one of the rows lists, and the script stops if a device is in no row.

| Row, bottom up | Groups | Placement |
|---|---|---|
| 1 | M8 and M8N, M1A, M1B, M1C and their N twins | input devices common-centroid (A B AN BN C CN CN C BN AN B A), two 3 um fingers each |
| 2 | M3A, M3B and M3C, M5, M2A, M2B, M2AN and M2BN, MKC and MKCN, MK and MKN | each group interdigitated |
| 3, flipped | M10 and M10N, M4AN, M4BN1, M4BN2 and M4CN, M4A, M4B1, M4B2 and M4C | each mirror interdigitated |
| 4, flipped | M9 and M9N, M7, M6 | followers interdigitated |

Each group is interdigitated by spreading half of each device's fingers evenly and mirroring that half, so every device with an even finger count is centred on its group. A row may hold lvt and standard devices, with 0.6 um between islands of different threshold. Neighbouring fingers share a diffusion strip wherever they have a net in common, and each row ends in a shorted dummy whose gate, source and drain are on the rail, so LVS drops it.

Every row has its gate contacts on one side and a substrate or well tap on the other, 0.5 um from the diffusion. Strips on the rail run in met1 straight to the tap's rail, and a dummy gate is tied to the outer strip of its row end. Each run of neighbouring gates on one net is joined by a poly bar with one contact. Every other terminal goes up to its own met2 strap and ends on a met3 track in the channel beside the row, one track per net, with nets whose spans do not overlap packed onto one track. A net that reaches more than one channel has one vertical met4 spine, placed at the median of its terminals, and the VDD and VSS spines stand past the row ends, where no strap crosses a rail. No two nets therefore cross on one layer. Ports are labelled on their spine, or on their track where the net has no spine.

Each source or drain strip is contacted from met1 at its tap end only, to keep met1 off the gates, so the strip's li carries its current (up to about 350 Ohm end to end on the 5 um fingers of the pair cascodes). The extraction is capacitance only, so that resistance is not simulated.

### Sign-off of the drawn core

signoff/ota.toml is a configuration of kind analog for the OTA alone, with the four corners of the filter's limits repeated and one row, the ota bench's open-loop gain of at least 60 dB at every corner. The ota bench also instantiates the bias generator, which is not drawn. Listed as a cell with no layout, it holds the row to the schematic ("bias has no layout yet; met on the schematic", so the spec check failed). The configuration therefore lists only the OTA as a cell and includes circuit/bias.spice through `spice.include`, so the bench runs the extracted OTA with the bias generator's schematic.

The figures below come from `signoff run signoff/ota.toml -j 1`, extracted by Magic with capacitance only, and the schematic column from `signoff sim signoff/ota.toml ota --corner CORNER --schematic`, which is circuit/ota.spice without its wire estimates.

| Check | Result | Time |
|---|---|---|
| DRC, KLayout (sky130A_mr) and Magic (full) | no error | 7 s |
| LVS, Magic and Netgen | match | 1 s |
| pex | 181.8 fF of wiring capacitance (ota.wiring_fF) | 1 s |
| Area | 1589.4 um2, 33.89 um by 46.90 um | |
| spec, ota bench at four corners | met, least 62.80 dB at ss_hot | 85 s |
| Whole run | SIGNOFF PASS | 86 s |

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| Open-loop gain, dB | tt | 65.98 | 65.34 |
| | ss_hot | 62.80 | 62.52 |
| | ss_cold | 68.15 | 67.40 |
| | ff_hot | 63.79 | 63.50 |
| Gm, mS | ss_hot | 0.752 | 0.740 |
| Quiescent current, uA | tt | 82.6 | 77.9 |
| Least phase margin of the four loop cases, deg | tt | 59.8 | 67.8 |
| | ss_hot | 64.7 | 71.3 |
| | ss_cold | 64.4 | 71.3 |
| | ff_hot | 54.6 | 63.1 |
| Phase margin without the hold load, deg | tt | 37.8 | 46.4 |
| Supply rejection at 100 kHz, least, dB | tt | 70.9 | 68.2 |

The extracted netlist with every wiring capacitor removed gives the same operating point (82.6 uA at tt) and 66.1 degrees, so the current, gain and Gm differ from the schematic through the drawn devices, which have narrower fingers and shared diffusion, and the phase margin falls through the wiring.

## The drawn wiring cost the OTA phase margin

The first layout passed DRC and LVS at once, but the ota bench's least phase margin at tt fell from 67.8 degrees on the schematic to 48.2 on the extracted netlist. Its wiring carried 451 fF, with 37 to 43 fF on each mirror gate, against the 1 to 3 fF that the schematic estimates for each node. Keeping the wiring capacitance of one group of nets at a time (second layout below) showed that the mirror gates G4, G4N and G3 cost about 7 degrees, the tail and follower nodes X, Y, DX and DY 5.6, the pair drains 4, the fold nodes FU, FB and FN 3, and OUT or the inputs under 0.5. The layout was then made shorter on every net. Each figure is the ota bench at tt on the extracted netlist, from `signoff sim signoff/ota.toml ota --corner tt`, or from the sign-off run for the first and last rows.

| Layout | Wiring, fF | Least margin, deg | Without the hold load, deg |
|---|---|---|---|
| met2 spines in a column left of the rows, every track out to them, four fingers for the input devices and cascodes | 451 | 48.2 | 24.3 |
| met4 spines at each net's median, tracks packed | 333 | 52.4 | 30.6 |
| two fingers for most devices, flipped PMOS rows, lvt and standard devices in one row, gate runs joined in poly | 240 | 58.2 | 35.4 |
| tap between the diffusion and the source-drain channel, rail strips and dummy gates tied straight to the rail | 206 | 59.0 | 36.5 |
| met2 straps at 0.14 um between their via pads | 201 | 59.2 | 36.9 |
| met1 only at the tap end of each strip | 182 | 59.8 | 37.8 |

Five other orders and orientations of the rows, tried on the fourth and fifth layouts, gave 58.9 to 59.3 degrees, so the floorplan no longer sets the figure. In the fourth layout G4N had 76 um of wire and 20.9 fF, and interdigitation spreads each mirror's nets over its whole group. The layout meets the gain row at every corner, but the ota bench's loop cases, which the filter's own row ota_loop_margin holds to 60 degrees, miss it on the extracted core at tt (59.8) and ff_hot (54.6). The OTA's non-dominant poles need that margin back from the circuit, taking the drawn wiring as 12 to 18 fF on each mirror gate (G4N 17.9, G4 15.2, G3 11.7) and 8 to 12 fF on the other internal nodes.

The step to one met1 contact per strip first left DRC errors, because a single-mcon met1 pad of 0.26 by 0.31 um was under the 0.083 um2 minimum area and enclosed its via by only 0.07 um at one end, and the met3 tracks ended 0.08 um past their via3. The strip pads are now 0.4 um tall around the via, and the tracks end 0.2 um past their last via.

## The fixture with the ADC input and the receiver's bias source

Every bench now feeds IBIAS from the receiver's PMOS mirror (benches/lib/ibias.sp) on the filter's rail after the 0.5 Ohm supply resistance. In the whole-filter fixture the mirror sits ahead of the supply meter, so `idd_ua` counts only the filter and its controller. The fixture also models the ADC input in place of the fixed 2 pF on VOUT. An lvt transmission gate (W = 10 um NMOS, 20 um PMOS) closes in P2 onto a 2 pF MIM capacitor, and a second gate (5 um and 10 um) resets that capacitor to the AG source in P1. Bench voltage sources copy the filter's P1, P1B, P2 and P2B onto the ADC's gates, because the analog top does not bring its phases out. The settle bench keeps the specification's fixed 2 pF on V2.

The gates are lvt because regular-threshold devices do not conduct at mid-rail at ss_cold. The on-resistance at 0.9 V, from dev runs of a DC sweep, is given below.

| Gate, NMOS and PMOS width | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| nfet_01v8 and pfet_01v8, 5 and 10 um | not run | not run | 51 kOhm | not run |
| nfet_01v8 and pfet_01v8, 10 and 20 um | not run | not run | 15 kOhm | not run |
| lvt, 10 and 20 um (the ADC's sampling gate) | 0.22 kOhm | 0.47 kOhm | 0.77 kOhm | 0.15 kOhm |

### OTA2 oscillates in the non-overlap gaps

With the ADC model, the gain at 250 kHz at tt fell from -3.035 dB (fixed 2 pF, commit 08ef983) to -6.456 dB (`signoff sim signoff/auctra.toml corner --corner tt`). In both gaps VOUT swings between 0 and 1.6 V at about 250 MHz. The ADC lets go of VOUT when P2 falls and C_H joins it only when P1 rises, and C_H leaves when P1 falls before the ADC returns in P2. In each gap OTA2 drives only its wires and junctions, with C_B as its feedback.

The stability bench now holds this case as `pm_gap_deg`, with the network's phase pins tied at the gap's levels, since the clock generator can be frozen only in a phase. The figure has no row.

| Corner | pm_gap_deg | Crossover, MHz |
|---|---|---|
| tt | -132.4 | 632 |
| ss_hot | -110.2 | 434 |
| ss_cold | -126.2 | 403 |
| ff_hot | -138.2 | 686 |

These come from `signoff sim signoff/auctra.toml stability --corner CORNER`. In the same runs the five phase cases gave 72.5 to 91.2 degrees at tt and 67.5 degrees at the least (ff_hot), and `pm_released_deg` gave 91.2 degrees at tt.

Two dev runs at tt separate the causes. The mirror with the fixed 2 pF load gave -3.031 dB, and the ADC model with an ideal 10 uA source gave -5.561 dB, so the gap carries the error. A private copy of the network that switched C_H on P2B instead of P1 gave 90.1 degrees in the gap but -1.655 dB at 250 kHz, because C_H then reconnects at the ADC's sampling edge. The network and OTA2 must keep VOUT loaded, or OTA2 stable, in both gaps without a kick at the falling edge of P2. Until they do, every whole-filter bench runs with the oscillation.

### The mirror cannot deliver 10 uA into the bias generator

The pin of the bias generator sits at two stacked diodes, and the receiver's mirror needs about 0.25 V across it. Dev runs of the mirror into the bias generator alone gave the figures below.

| Corner | IBIAS, uA | VDD less the pin, V | VBN, V |
|---|---|---|---|
| tt | 8.67 | 0.248 | 0.707 |
| ss_hot | 7.15 | 0.193 | 0.686 |
| ss_cold | 5.40 | 0.105 | 0.727 |
| ff_hot | 9.66 | 0.417 | 0.675 |

The supply current at tt fell from 184.7 uA (ideal source) to 159.6 uA (mirror, fixed 2 pF load), and the supply bench now gives 172.8 uA at tt with the ADC model, part of it drawn by the oscillation. The settle bench at tt (`signoff sim signoff/auctra.toml settle --corner tt`) gave 38.6 ns, 81.3 and 75.9 V/us and a ratio of 1.072, and its eight mismatch samples gave ratios of 0.611 to 1.257.

### The start-up check compared each signal only with itself

The start-up measurement now also holds the final levels to absolute windows: V1 and V2 within 50 mV of AG, VBN within 30 mV of its expected level, and the supply current within 20 percent of the supply bench's figure at that corner. The expected levels are one table at the top of measure/benches.py, and a level outside its window fails the bench. With the gap oscillation every corner fails. The levels below were read from the waveforms of `signoff sim signoff/auctra.toml startup --corner CORNER`.

| Corner | V1 less AG, mV | V2 less AG, mV | VBN, V | Supply current, uA (expected) | Time, us |
|---|---|---|---|---|---|
| tt | 165.7 | 84.2 | 0.707 | 296.0 (172.8) | 20.8 |
| ss_hot | 119.7 | 55.2 | 0.686 | 226.6 (143.1) | 23.6 |
| ss_cold | 27.4 | 4.8 | 0.727 | 169.6 (87.8) | 21.0 |
| ff_hot | 367.8 | 160.8 | 0.676 | 417.2 (218.7) | 17.8 |

### The test bus was read from the freeze edge

The testbus measurement now reads each integrator 2 us after its select rises, and fails unless the select is at 90 percent of the supply and the frozen phase is still high at that moment. The reference stays the node's value where the frozen phase rises. At tt (`signoff sim signoff/auctra.toml testbus --corner tt`) it gave 0.081 mV for V1 and 836.4 mV for V2, because V2 is still ringing from the gap when P1 rises and freezes. With the fixed 2 pF load in a dev run it gave 0.042 and 0.946 mV.

V2 does not hold the value that the ADC took. In the same dev run V2 stood at 1.0065 V when P2 fell and settled at 1.0106 V in the frozen P1 after the charge shared with C_H, and V1 moved from 0.9704 V to 0.9730 V between the fall of P1 and the frozen P2. Against the values at the falling edges, the bus errors would be 2.6 and 4.0 mV.

## The repaired class-AB drive

The review of the built filter found the OTA's drive clipped at ss_hot and its two nonlinear mirrors biased by replicas that did not copy them. The OTA and the bias generator were rebuilt, and each attempt below ran as dev runs of the ota, settle and stability decks on a parametrized private copy of the cells (schematic, `--samples 0` unless stated). Currents are at ss_hot with OTA2's output held at AG. Ratios are sourced over sunk current, or rising over falling slew.

| Attempt | What changed | Finding |
|---|---|---|
| 1 | Replicas as one-finger copies (M4A and M3A copied with their cascodes), narrow cascodes (0.8 um and 0.5 um fingers), input devices 12 um | Both mirrors sat deep in triode at rest: 25 uA of output imbalance at zero input, and 2 mS of Gm gave 19 to 26 degrees in the OTA1 hold case |
| 2 | Wide weak-inversion cascodes, so that each mirror input starts in saturation | The sourced current still clipped near 250 uA: FU sat at 1.54 V at -0.1 V of input, so the 8 um self-biased cascode M6 left M4B in triode. M5 starved M3B the same way |
| 3 | M5 and M6 at 24 to 48 um | Settle slew at ss_hot rose to 90 V/us, but the wide cascode gates on G4 and G3 cost up to 15 degrees of phase margin |
| 4 | Both PMOS mirrors nonlinear on VPTRI, M3 linear | Gm doubled at rest, and the NMOS mirror's own edge still boosted at large current: slew ratio 0.43 to 1.45 over the corners |
| 5 | Back to one nonlinear mirror each way, M3A sized for twice I0 against its replica, M5, M6 and M7 at 12 to 16 um | Settle slew ratio 1.17 (ss_hot), 1.25 (ff_hot), 1.04 (tt), 0.96 (ss_cold), but 48.8 and 41.6 V/us at ss_hot |
| 6 | Down-path output gain 1.5 (M3B twelve fingers against eight), pull-up floor raised to 6.25 uA so both outputs rest at 22.5 uA, input devices 10 um, M3C fingers 12 um | Adopted |

Two faults of the plan showed up on the way. At ss_cold the first VCN replica (a copy of one cascode finger over a copy of one input finger) put VCN at 1.30 V, 15 mV of drain-source voltage on the pair cascodes and 50 dB of OTA supply rejection. The pair drain must sit between the tail, which follows AG down by one input Vgs and so rises with temperature, and the mirror gate above it, and the generator has no AG. VCN now comes from one cascode finger over a long lvt device in triode, which puts the pair drains 0.16 to 0.26 V over the tail at every corner. The OTA1 hold loop also had 57 degrees at ff_hot in the stability bench once Gm rose above 1 mS, so C_L1 was raised from 2.2 pF to 4.4 pF, which brings OTA1's hold crossover to half of OTA2's and costs nothing in integrator 1's settling (its P1 step is at most 0.13 V).

The adopted OTA, schematic (`signoff sim signoff/auctra.toml BENCH --corner C`, commit 9b6ed72):

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| Sourced current at 0.1 V, 0.4 V of input, uA | 269, 500 | 178, 351 | 220, 375 | 227, 609 |
| Sunk current at 0.1 V, 0.4 V of input, uA | 182, 683 | 166, 478 | 166, 468 | 195, 735 |
| Static ratio at 0.1 V, 0.4 V | 1.48, 0.73 | 1.07, 0.73 | 1.33, 0.80 | 1.17, 0.83 |
| Settle slew rise, fall, V/us | 114.5, 116.4 | 67.7, 64.4 | 78.6, 69.9 | 165.4, 177.3 |
| Settle slew ratio | 0.98 | 1.05 | 1.12 | 0.93 |
| Gm, mS | 1.42 | 1.20 | 1.48 | 1.37 |
| Least phase margin, ota and stability benches, deg | 68.9, 73.2 | 73.4, 76.8 | 73.0, 77.0 | 64.3, 69.5 |

The static ratio misses at tt and ss_cold at 0.1 V and at tt and ss_hot at 0.4 V, while the settle ratio holds at every corner. At 0.1 V the pull-up mirror's boost outgrows the pull-down's at 27 C and below, and at 0.4 V the pull-up side is limited by its tail node X, which reaches VSS as INN falls (X sits one input Vgs, 0.5 V or more, under INN), while the pull-down side's tail Y stays put. Under mismatch (8 samples at tt) the settle ratio spans 0.77 to 1.34 and the static ratio 0.69 to 1.88. The falling slew spreads from 85 to 151 V/us while the rising slew stays within 109 to 116 V/us, so the pull-down path, with its 0.5 um replica finger and small M3A, is the one that mismatch moves. ota_drive_ratio, ota_drive_ratio_mismatch and slew_ratio_mismatch stay on the open list with these figures.
