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

The device table at the top of the script holds each device's model, nets, total W and L, finger count and group, copied from circuit/ota.spice and its finger comments. When the OTA is resized, you edit the table and rerun `make layout`. Every coordinate is computed from the table, the row list and the drawing values below them. A new device only needs a group that one of the rows lists, and the script stops if a device is in no row. M5, M6 and M7 have no finger count in the circuit, so the layout chooses one (four of 4 um, two of 7 um and two of 6 um).

Each row holds one polarity and fingers of about one height, because a short finger in a row of tall ones needs a long strap to reach the row's far side. The rows are placed from the bottom up as below.

| Row | Groups | Placement | Gate side faces | Strips taken to the gate side |
|---|---|---|---|---|
| 1 | M9 and M9N, M10 and M10N | followers interdigitated (M9 M9N M9N M9) | channel 0 | N9, N9N |
| 2 | M8 and M8N, then M1A, M1B, M1C and their N twins | input devices common-centroid (A B AN BN C CN CN C BN AN B A), two 5 um fingers each, shunts device by device | channel 1 | DX, DY |
| 3, flipped | MK and MKC, M2A and M2BN, M2B and M2AN, MKCN and MKN | pair cascodes four 2.5 um fingers each, device by device | channel 3 | G4, G4N, FU, FB |
| 4 | M4A, M4B1 and M4B2, then M4AN, M4BN1 and M4BN2 | each mirror interdigitated in pairs of fingers | channel 3 | FU, FB |
| 5 | M6, M4C, M4CN, M7 | device by device | channel 4 | G4, G4N, FU, FB |
| 6 | M5, then M3A and M3B | mirror interdigitated in pairs of fingers | channel 5 | OUT |
| 7 | M3C | eight 12 um fingers | channel 6 | G3, S3 |

A channel lies between each two rows, so the row below and the row above share its tracks. A row's gate contacts face one channel and its tap faces the other, and each source or drain strip is contacted at one end only, the gate end for the nets listed in the table and the tap end otherwise. The pair drains D1A to D1BN, the tails X and Y, the follower nodes DX and DY and the mirror gates G4 and G4N therefore each stay in one channel, or cross one short row. Each terminal goes up a met2 strap to a met3 track, a net that reaches two channels has one met4 spine, and the VDD and VSS spines stand past the row ends. In a shared channel the nets of the lower row take the lowest tracks and those of the upper row the highest, and the nets that both rows reach are ordered so that no two straps from facing rows overlap. Ports are labelled on their spine, or on their track where the net has no spine.

A mirror is interdigitated in pairs of fingers, so each pair shares its drain strip and the sources between pairs are shared with the rail. Each device with an even finger count keeps its rail, or else the net that the script lists as outer, on its outer strips, so the sensitive net has the fewer strips (three of the seven M4C strips are G4, four of the nine M3C strips are G3, one of the three M7 strips is G3). Each run of neighbouring gates on one net is joined by a 0.15 um poly bar 0.13 um from the diffusion, with one contact pad. The pad is placed where no strap into the same channel passes within 0.34 um, which on the 0.2 um mirrors puts it beside a rail or tap-end strip. Each row ends in a shorted dummy whose gate, source and drain are on the rail, so LVS drops it.

After each row is drawn once, the script shifts every row sideways within the widest row to the place where the tracks, weighted by how much phase margin each net's wiring costs, are shortest. Seven pairs of nets (X and Y, DX and DY, D1A and D1AN, D1B and D1BN, G4 and G4N, G4 and FU, G4N and FB) and the inputs against DX and DY are kept off neighbouring tracks and spines. Each of those pairs moves in opposite directions, or joins a gate to a drain or source of its own device, so their coupling costs the loop more than a capacitor to ground would.

Each strip's li carries its current to the one contact (up to about 350 Ohm end to end on the 12 um fingers of M3C). The extraction is capacitance only, so that resistance is not simulated.

### Sign-off of the drawn core

signoff/ota.toml is a configuration of kind analog for the OTA alone, with the four corners of the filter's limits repeated and two rows on the extracted core, the ota bench's open-loop gain of at least 60 dB and the loop phase margin of at least 60 degrees (the filter's own row ota_loop_margin), both at every corner. The ota bench also instantiates the bias generator, which is not drawn. Listed as a cell with no layout, it holds the row to the schematic ("bias has no layout yet; met on the schematic", so the spec check failed). The configuration therefore lists only the OTA as a cell and includes circuit/bias.spice through `spice.include`, so the bench runs the extracted OTA with the bias generator's schematic.

The figures below come from `signoff run signoff/ota.toml -j 1`, extracted by Magic with capacitance only. The schematic column comes from `signoff sim signoff/auctra.toml ota --corner CORNER --samples 0`, which is circuit/ota.spice with its wire estimates.

| Check | Result | Time |
|---|---|---|
| DRC, KLayout (sky130A_mr) and Magic (full) | no error | 6 s |
| LVS, Magic and Netgen | match | 6 s |
| pex | 192.4 fF of wiring capacitance (ota.wiring_fF) | 6 s |
| Area | 1895 um2, 27.25 um by 69.54 um | |
| spec, ota bench at four corners | both rows met, least gain 61.01 dB at ss_hot, least margin 60.89 deg at ff_hot | 569 s |
| Whole run | SIGNOFF PASS | 570 s |

| Figure | Corner | Extracted | Schematic |
|---|---|---|---|
| Open-loop gain, dB | tt | 65.46 | 65.11 |
| | ss_hot | 61.01 | 62.65 |
| | ss_cold | 67.51 | 66.42 |
| | ff_hot | 62.93 | 63.86 |
| Gm, mS | ss_hot | 1.207 | 1.196 |
| Quiescent current, uA | tt | 100.6 | 95.7 |
| Least phase margin of the five loop cases, deg | tt | 65.38 | 68.94 |
| | ss_hot | 70.90 | 73.35 |
| | ss_cold | 69.99 | 73.02 |
| | ff_hot | 60.89 | 64.34 |
| Supply rejection at 100 kHz, least, dB | tt | 67.5 | 68.6 |

The wiring of the drawn core is 12.2 fF on G4, 11.4 fF on G4N, 15.6 fF on G3, 5.5 to 7.3 fF on each pair drain, 6.5 and 7.7 fF on X and Y, and 4.3 and 5.4 fF on DX and DY. On G3 and on the mirror gates about half of it is the li of the tall cascode strips beside their own gates and sources (G3 to S3 4.8 fF, G3 to VNTRI 2.6 fF, G4 to S4 3.3 fF), which no routing removes.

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

## The resized OTA lost phase margin in its wiring

The resized OTA has cascodes of 8 and 12 um fingers (M4C, M4CN, M3C), and its first layout kept the rows of the first OTA with only the device table changed. DRC and LVS passed at once, but the ota bench's least phase margin at ff_hot fell from 64.34 degrees on the schematic to 50.35 on the extracted core (55.17 at tt), with 448.7 fF of wiring on 4450 um2. The short mirror fingers shared their rows with the tall cascodes, so each of their straps climbed the cascode's height to reach the tap side (FN had 150 um of met2 over 12 straps), and the pair drains ran 50 um of track each to cascodes at the far end of a 69 um row.

The attempts below are dev runs of `signoff sim signoff/ota.toml ota --corner CORNER -j 1 --samples 0` on the extracted core, except the first and last rows, which are sign-off runs. Each gives the least of the five loop cases.

| Layout | Wiring, fF | ff_hot, deg | tt, deg |
|---|---|---|---|
| device table updated, rows of the first layout | 448.7 | 50.35 | 55.17 |
| seven rows by finger height, channels shared by facing rows, each net's strips contacted at the end towards its channel | 215 | 59.0 | 63.5 |
| thin poly bars, rows shifted sideways to the least weighted track length | 208 | 59.2 | 63.8 |
| the seven pairs kept off neighbouring tracks and spines | 209 | 59.5 | 64.0 |
| M5 in four fingers, G3 on the inner strip of M7, the fold nodes and tails on outer strips | 205 | 60.1 | 64.6 |
| strips 0.29 um wide, gate contacts 0.25 um and taps 0.3 um from the diffusion, 0.25 um channel margins, 0.34 um tracks | 194 | 60.7 | 65.2 |
| as before, C and CN at the ends of the input row | 194 | 60.4 | not run |
| 0.15 um poly bars, li 0.08 um past its last contact | 193 | 60.8 | 65.3 |
| shunts device by device, DX and DY kept off the input tracks (drawn) | 192.4 | 60.89 | 65.38 |

To find where the margin went, private copies of the extracted netlist kept or dropped the wiring capacitors of one group of nets at a time, and the ota bench ran on each at ff_hot (dev runs with `--schematic` on a private configuration that points at the copy).

| Copy of the extracted netlist | Layout | Least margin at ff_hot, deg |
|---|---|---|
| no wiring capacitor | rows of the first layout | 63.1 |
| only G4, G4N and G3 | rows of the first layout | 55.7 |
| only D1A, D1B, D1AN and D1BN | rows of the first layout | 57.7 |
| only X, Y, DX and DY | rows of the first layout | 60.4 |
| only FU, FB, FN, S4, S4N and S3 | rows of the first layout | 61.2 |
| every wiring capacitor | third layout above | 59.2 |
| without G4, G4N and G3 | third layout above | 62.4 |
| without G4N | third layout above | 60.7 |
| without G3 | third layout above | 60.8 |
| without G4 | third layout above | 59.7 |
| without the coupling of X to Y and of DX to DY (4.3 fF) | third layout above | 60.0 |
| without the coupling of G4 to FU and of G4N to FB (4.4 fF) | third layout above | 60.0 |
| without the coupling of each cascode's drain to its source (G3 to S3, G4 to S4, G4N to S4N, 11 fF) | third layout above | 59.6 |
| only the capacitors to the rails and bias lines | third layout above | 62.5 |
| no wiring capacitor | eighth layout above | 65.2 |
| without DX and DY | eighth layout above | 61.8 |

The down path's poles set the margin. A femtofarad on G4N costs about 0.13 degrees, on G3 or on DX and DY about 0.1, on G4 0.04 and on the fold nodes under 0.02, while the coupling of X to Y and of DX to DY costs 0.19 degrees per femtofarad, because those nets move against each other. Narrower strips also shrink the drawn junctions below the schematic's, so the eighth layout without wiring has 65.2 degrees at ff_hot against 64.34 on the schematic, and its wiring costs 4.4 degrees of it.

Other floorplans were drawn and extracted but not simulated, because their wiring on the weighted nets grew. The mirrors and the PMOS cascodes in one row gave G4 13.2 fF and G3 18.5 fF against 12.5 and 16.9 fF, and M3C in one row with M3A, M3B and M5 gave G3 16.8 fF against 15.8 fF. The down-path mirror left of the pull-up mirror gave G4 and G4N 1.8 to 2.5 fF more, and three other orders of the PMOS cascode row 0.1 to 0.4 fF more. Wider track spacing (0.3 um tracks at 0.9 and 1.2 um pitch) took at most 1.1 fF off any net.

Two drawings failed DRC on the way. Straps from facing rows that landed within 0.2 um on one track put two via2 side by side (via2.1a_b, maximum via2 length), so such straps now share one via. Met3 tracks 0.3 um wide left too little metal around via2 (m3.4), so the tracks are 0.34 um wide.

### The filter's margins on the extracted core

A private copy of signoff/auctra.toml under build/ added the OTA's layout key (a `[[cell]]` named ota with layout build/layout/ota.gds and schematic build/layout/ota.spice), and both filter benches ran on it at every corner with `signoff sim build/dev/auctra_ext.toml BENCH --corner CORNER --samples 0 -j 1`. The schematic figures come from the same commands on signoff/auctra.toml.

| Row, bench | Corner | Extracted, deg | Schematic, deg |
|---|---|---|---|
| phase_margin, stability | tt | 70.11 | 73.18 |
| | ss_hot | 75.23 | 76.78 |
| | ss_cold | 74.72 | 76.95 |
| | ff_hot | 66.54 | 69.51 |
| phase_margin_adc_released, stability | tt | 74.81 | 78.00 |
| | ss_hot | 87.17 | 89.61 |
| | ss_cold | 96.62 | 100.18 |
| | ff_hot | 67.47 | 70.60 |
| ota_loop_margin, ota | tt | 65.38 | 68.94 |
| | ss_hot | 70.90 | 73.35 |
| | ss_cold | 69.99 | 73.02 |
| | ff_hot | 60.89 | 64.34 |

Every phase-margin row holds on the extracted core, and the least margin, 60.89 degrees on the ota bench at ff_hot, leaves 0.89 degrees. The same ota runs miss the row ota_drive_ratio at tt (1.413), ss_hot (0.787) and ss_cold (0.737), as the schematic does at tt (1.479), ss_hot (0.734) and ss_cold (1.326). The gap case of the stability bench stays unstable on both (-184.5 degrees extracted, -186.5 schematic, at ff_hot).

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

## Each dummy phase now follows its own early phase

A review of the built filter found that P1EB and P2EB rose one inverter stage before P1E and P2E fell, so each dummy turned on while its switch still conducted. The clock generator now drives each dummy phase from an inverter whose input is its own early phase, so a dummy can only turn on after its switch has turned off. The clock-generator bench reports the lag as `dummy_lag_ns`, the shortest time from an early phase falling through half supply to its dummy phase rising through half supply, over both phases and every period of the run. The row `clock_dummy_lag` holds it at 0 ns or more at every corner.

The generator was rebuilt at the same time with fewer devices, 81 transistors and two 9 fF MIM capacitors in place of 98 transistors.

| Part | Transistors | Function |
|---|---|---|
| Freeze gate | 10 | CLK gated by FRZ1 and FRZ2 |
| Each phase | 24 | request gate, early-phase and dummy-phase drivers, current-starved advance delay, two sharpening inverters, phase and complement drivers, current-starved gap delay |
| Step latch | 11 | a window that opens when P1 falls and closes as busy1 falls through a high threshold, an lvt PMOS pass device, a latch with a weak keeper and a buffer |
| Steering | 12 | transmission gates that pass P1 or P2 to PS and PA, and the PSB and PAB drivers |

The step latch now opens only in the gap after P1, where the previous generator opened in both gaps. STEP still changes the input-branch phases only while both phases are low. The gap and the advance delays are current-starved from VBN, as before, and the gap capacitors are kit MIM capacitors.

The table gives the bench's figures (`signoff sim signoff/auctra.toml clkgen --corner X`, schematic, 0.2 pF on each output).

| Figure | tt | ss_hot | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Gap, shortest, ns | 8.85 | 9.65 | 12.73 | 7.04 | at least 5 |
| Gap, longest, ns | 8.94 | 10.31 | 13.29 | 7.23 | at most 15 |
| Advance of the early phases, ns | 1.53 | 1.41 | 2.10 | 1.36 | at least 1 |
| Dummy lag, ns | 0.60 | 0.76 | 0.73 | 0.52 | at least 0 |
| Slowest output edge, 10 to 90 percent, ns | 1.20 | 1.43 | 1.48 | 1.11 | |
| Shortest phase, ns | 91.1 | 89.7 | 86.9 | 92.7 | |
| PS and PA overlap, ns | 0 | 0 | 0 | 0 | at most 0 |
| Swap and freeze checks | pass | pass | pass | pass | |
| Supply current, uA | 24.7 | 23.2 | 21.8 | 30.1 | |

The previous generator gave a gap of 11.45 to 11.47 ns, an advance of 1.43 ns, a slowest edge of 1.11 ns and 24.6 uA at tt in the same bench.

The filter rows that depend on the phases were rerun with the rebuilt generator (dev runs, `--samples 0`). The settle bench gave 35.4 ns, 80.5 and 72.6 V/us at tt and 51.2 ns, 44.6 and 39.3 V/us at ss_hot, as before. The testbus bench gave a bus error of 0.80 mV and a shortest phase of 82.97 ns at ss_cold, against 81.1 ns before, and the start-up bench gave 1.61 us at ss_cold. The stability, ota and bias benches at tt still meet their rows under the KLU solver.

At the other corners (dev runs, `--samples 0`) the ripple bench gave 43.90 dB at ss_hot, 42.68 dB at ss_cold and 45.56 dB at ff_hot, the corner bench -3.084, -3.019 and -3.137 dB, and the response bench -12.324, -12.334 and -12.393 dB. The passband bench gave -0.132 dB at ff_hot, its worst corner before (-0.122 dB). Offset at ff_hot is -11.37 mV.

### The first rebuild opened P1B before P1

A first rebuild with 73 transistors drove P1B from the advance-delay node and P1 from P1B, so P1B rose 0.5 to 0.8 ns before P1 fell. The ripple bench at tt then gave 37.8 dB with the dummies (37.85 dB at reltol 1e-5) and 44.2 dB with them removed, against 44.96 dB for the previous generator, and THD fell from -61.8 dB to -59.5 dB (dev runs). The damping branch's transmission gate sits on V2, so the likely path is its PMOS half opening before the ADC samples V2 at the fall of P2, which puts charge that follows VDD into the sample. Each phase is now driven, as in the previous generator, from two small inverters in series, so that P1 and P1B switch within one small inverter delay of each other. With that change, and the advance delay resized to suit, the ripple bench gave 43.4 dB with the dummies and 60.3 dB without them. Another rebuild with 67 transistors drove each early phase straight from its request gate, but its early phases rose in 2.6 to 2.9 ns and its advance grew to 2.9 ns at tt, so it was dropped.

## The switch-injection term with the dummies after their switches

The ripple and offset benches were run at tt once with the dummies in and once with every dummy deleted from a private copy of the network, outside CI (dev runs, schematic, `--samples 0`). They were made with the rebuilt clock generator and with the OTA and bias generator as they stand in the same commit.

| Network | Ripple rejection, dB | Output offset, mV |
|---|---|---|
| with dummies | 43.40 | -5.68 |
| dummies removed | 60.33 | 1.82 |

Now that each dummy turns on only after its switch is off, the half-size dummies cost 17 dB of supply rejection. The likely cause is the one that the earlier measurement pointed to. The native switches do not split their channel charge evenly, so a half-size dummy takes back more charge than its switch left, and the excess follows VDD. The ripple rows still hold. The eight mismatch samples at tt gave 41.23 to 43.75 dB (dev run, `--samples 8`), against 40.88 dB for the worst sample with the previous generator. Resizing or removing the dummies in the network would recover most of the 17 dB and would also let the clock generator drop its two dummy-phase drivers.

## Run time of the whole-filter benches

A whole-filter run spends its time in device evaluation at the clock edges. The offset bench at tt (9.5 us, dev run with `rusage all` after the transient) took 15,950 accepted and 5,221 rejected timepoints and 95,042 Newton iterations, and 40 s of its 58 s went into loading the devices, 11 s into factoring and 3 s into solving. That is about 333 timepoints a clock period, of which about 90 sit at the 2 ns step cap between the edges and the rest lie within 5 ns of an edge. The analog top then held 257 transistors, 98 of them in the clock generator and 30 in the five controller buffers.

Three probes, made on private copies of the run deck and not usable as designs, showed where the timepoints come from.

| Probe | CPU, s | Accepted | Rejected | Iterations |
|---|---|---|---|---|
| as committed | 58.2 | 15,950 | 5,221 | 95,042 |
| controller replaced by sources at 0 V | 48.7 | 15,977 | 5,265 | 96,490 |
| clock generator replaced by ideal phase sources with 1 ns edges | 14.8 | 12,131 | 1,157 | 42,871 |
| clock generator alone, 0.2 pF on each output | 22.3 | 16,474 | 5,356 | 98,894 |

The controller, its bridges and d_cosim add no timepoints in normal mode. The clock generator's self-timed edges set the timepoints and most of the rejections, and every device in the filter is evaluated at each of them.

The error in the figures comes from the truncation error at the switch edges, not from the Newton tolerance. The offset bench at tt, previous clock generator, gave these figures against ngspice's truncation tolerance (`xtrtol`, 7 as committed).

| Truncation tolerance | Offset, mV | CPU, s | Accepted | Iterations |
|---|---|---|---|---|
| 30 | -2.78 | 40.0 | 9,219 | 63,569 |
| 14 | -6.01 | 50.5 | 12,363 | 79,538 |
| 7 | -7.83 | 58.2 | 15,950 | 95,042 |
| 3.5 | -8.36 | 87.0 | 19,865 | 107,349 |
| 1 | -8.52 | 102.7 | 26,916 | 130,244 |

reltol 1e-5 with a truncation tolerance of 70, which keeps the truncation limit of the committed setting and tightens only the Newton tolerance, gave -7.89 mV in 98,323 iterations and 61.0 s.

### Attempts

Each attempt below is a dev run of the offset bench at tt on the schematic. CPU times are user seconds of one ngspice thread on a machine shared with other runs, so they scatter by about 15 percent. Iterations do not scatter.

| Attempt | CPU, s | Accepted | Rejected | Iterations | Offset, mV | Kept |
|---|---|---|---|---|---|---|
| as committed (SPARSE, trap, 2 ns cap) | 58.2 | 15,950 | 5,221 | 95,042 | -7.83 | |
| KLU | 45.0 to 54.3 | 15,915 | 5,218 | 94,878 | -7.88 | yes, factor time 7.7 s against 11.1 s |
| method=gear, truncation tolerance 14 | 62.2 | 17,018 | 5,818 | 98,478 | -7.44 | no |
| method=gear, truncation tolerance 30 | 58.9 | 13,886 | 4,175 | 93,531 | -6.37 | no |
| trap with maxord=1 | 217.6 | 72,524 | 62,453 | 420,397 | -1.24 | no, 4.9 times the iterations (rebuilt generator) |
| abstol 1e-9 | 64.5 | 15,442 | 4,895 | 90,680 | -7.89 | no, 5 percent fewer iterations |
| xmu 0.4 | 40.9 | 15,764 | 5,056 | 83,923 | -1.18 | no, 1.5 percent fewer iterations (rebuilt generator) |
| bypass=1 | 56.2 | 15,898 | 5,193 | 94,795 | -7.88 | no |
| itl4=40 | 56.8 | 15,950 | 5,221 | 95,042 | -7.83 | no change |
| step cap 5 ns | 44.6 | 13,488 | 4,899 | 88,305 | -1.26 | no, 3 percent more iterations (rebuilt generator) |
| step cap 1 ns | 49.2 | 19,536 | 4,428 | 94,753 | -1.24 | no, 11 percent more iterations (rebuilt generator) |
| 5 fF on every internal node of the generator | 53.1 | 17,400 | 6,027 | 90,106 | 1.57 | no |
| controller buffers buf_1 in place of buf_2, with KLU | 49.1 | 15,895 | 5,177 | 95,261 | -7.84 | yes, 20 transistors in place of 30 |

The attempts marked "rebuilt generator" ran with buf_1, KLU and one of the first rebuilds of the clock generator (v1 and v3 in the next table), which took 85,522 and 85,155 iterations without the change. A private model file without the kit's body-resistance network changed the timepoints of the clock generator alone by under 1 percent, so that network is not the cause of the rejections.

Five clock generators were tried in the whole filter (offset bench at tt). A lean generator saves device evaluations, while the order of its edges sets the figures.

| Generator | Transistors | CPU, s | Iterations | Offset, mV | Ripple rejection, dB | Kept |
|---|---|---|---|---|---|---|
| previous | 98 | 58.2 | 95,042 | -7.83 | 44.96 | |
| v1, steering after the phase drivers | 74 | 52.5 | 86,920 | -1.24 | | no |
| v2, steering before the phase drivers | 86 | 52.3 | 89,900 | -1.17 | | no |
| v3, early phases driven by the request gates | 67 | 37.1 | 85,155 | -1.16 | | no, early-phase rise of 2.6 to 2.9 ns |
| v4, P1B ahead of P1 | 73 | 38.5 | 87,494 | -1.07 | 37.82 | no, see the clock-generator section |
| v5, adopted | 81 | 46.2 | 86,822 | -5.68 | 43.40 | yes |

The iterations of v1, v2 and the previous generator are with buf_2 and SPARSE, the others with buf_1 and KLU. A generator with its edges grouped in time (v2) did not take fewer timepoints than one with its edges in sequence (v1), so the device count is what the generator can save.

### Adopted changes

The configuration solves with KLU. A deck that runs .noise must set `.options sparse` itself, because ngspice refuses .noise under KLU. Each controller output reaches the analog top through sky130_fd_sc_hd__buf_1, the kit's smallest buffer, in place of buf_2. The clock generator has 81 transistors in place of 98. The filter now holds 230 transistors in place of 257. The step cap, the integration method and the truncation tolerance are unchanged.

The table gives each whole-filter bench at tt before and after the three changes (dev runs with `rusage all`, schematic, `--samples 0`, two runs at a time on the same shared machine).

| Bench | CPU before, s | CPU after, s | Iterations before | Iterations after | Figure before | Figure after |
|---|---|---|---|---|---|---|
| offset | 61.8 | 46.2 | 95,042 | 86,822 | -7.83 mV | -5.68 mV |
| corner | 61.8 | 44.0 | 96,304 | 87,772 | -3.035 dB | -3.092 dB |
| response | 67.6 | 41.8 | 97,107 | 86,949 | -12.311 dB | -12.360 dB |
| supply | 63.5 | 43.1 | 90,047 | 82,321 | 184.70 uA | 184.83 uA |
| testbus | 56.7 | 35.7 | 83,022 | 75,589 | 0.949 mV, 83.2 ns | 0.982 mV, 87.1 ns |
| startup | 193.0 | 124.9 | 303,883 | 286,076 | 0 us | 0 us |
| thd | 312.8 | 192.9 | 464,976 | 420,386 | -61.75 dB | -63.24 dB |
| passband | 376.8 | 247.2 | 563,147 | 510,061 | -0.061 dB | -0.082 dB |
| ripple | 329.2 | 237.7 | 555,240 | 508,173 | 44.96 dB | 43.40 dB |
| all nine | 1523 | 1014 | 2,348,768 | 2,144,149 | | |

The nine benches take a third less CPU time. Their Newton iterations fell by 9 percent, and the rest of the saving comes from fewer devices and the faster factoring.

KLU and buf_1 alone (previous clock generator) moved the offset from -7.83 to -7.84 mV, the corner gain from -3.035 to -3.039 dB, THD from -61.75 to -61.61 dB, the passband gain from -0.0605 to -0.0599 dB and the ripple rejection from 44.96 to 44.91 dB, each within a tenth of its margin. They took the ripple run from 329 to 294 s and the passband run from 377 to 308 s. The rebuilt clock generator moves the figures further, because it changes the order of the switch edges. Taking the dummy phases from the early phases in the previous generator, and changing nothing else, gave -13.55 mV of offset, -3.059 dB of corner gain and -61.24 dB of THD.

### Convergence

Each adopted change was rerun once at reltol 1e-5 with a private copy of the configuration (dev runs, tt).

| Change | Bench | reltol 1e-4 | reltol 1e-5 |
|---|---|---|---|
| KLU | offset | -7.879 mV | -8.622 mV |
| KLU and buf_1 | offset | -7.842 mV | -8.605 mV |
| all three | offset | -5.677 mV | -5.645 mV |
| all three | corner | -3.0924 dB | -3.0919 dB |
| all three | ripple | 43.40 dB | 43.13 dB |

With the previous clock generator the offset is 0.75 mV short of its converged value at reltol 1e-4, with SPARSE (-7.833 against -8.618 mV) or KLU alike. With the rebuilt generator it converges to within 0.04 mV.

A truncation tolerance of 14 saved a further 19 percent (ripple run at tt, 421,420 iterations against 508,173) and gave 43.10 dB of ripple rejection and -3.1035 dB of corner gain, but it moved the offset from -5.68 to -6.17 mV against a converged -5.65 mV, so it was not taken.

## OTA2 oscillated in the gaps once the ADC let go of VOUT

With the ADC modelled as a switch closed in P2, VOUT had neither the ADC's 2 pF nor C_H in the non-overlap gaps, and OTA2 with the network's switches open is not stable into the few hundred fF that remain. The stability bench's gap case gave -132 degrees at tt, and the corner bench gave -6.46 dB. C_H first moved to P2B in a private copy, which held the gap at 90 degrees but gave -1.66 dB at 250 kHz, because C_H then shares its charge with VOUT while the ADC still samples. The network now makes its own hold phase from P2: a NOR of P2 and a copy of P2 delayed by two long-channel inverters, which joins C_H to V2 1.4 to 2.0 ns after P2 falls (dev runs of the delay cells alone at ff_hot and ss_hot) and drops it as P2 rises. The C_H switch is twice as wide as before, because at ss_cold its resistance hid C_H above OTA2's crossover and left 30 degrees in the released case. The gap case gave 69.4 degrees at tt afterwards (`signoff sim signoff/auctra.toml stability --corner tt`).

## The gain benches read the ADC's kick

The gain, ripple, offset and THD figures sampled VOUT at the midpoint of P2's falling edge. With the ADC's switch in the fixture that instant lies inside the switch's own kick on VOUT, 45 mV at tt, and the corner gain read -1.84 dB. Reading the ADC's capacitor after the edge instead gave -2.92 dB but carried the switch's own charge, which depends on the signal and the supply: THD -49.7 dB and 36.7 dB of ripple rejection. VOUT 2 ns ahead of the edge's midpoint, while the switch is still fully on, gave -3.11 dB, -62.8 dB and 43.5 dB (dev runs at tt, one deck writing both nodes), so every gain bench now reads VOUT there. The P2 edge takes about 1.6 ns from 10 to 90 percent.

## The start-up check weighed the clock edges

The start-up measurement averaged the supply current over each clock period as a plain mean of the simulator's samples. The time steps crowd around the clock edges, where the current spikes, so the mean read 342.6 uA at tt against the 218.4 uA that the supply bench's time average gives for the same circuit. The average is now taken over time, and a test holds a spike sampled a hundred times against its true mean.

## The test bus compared the bus with a kick

The test-bus measurement took each node's held value where its frozen phase rises. The switches that close at that edge kick V2 by about 2.7 mV for some tens of ns, so the bus, which had settled to within 0.02 mV of the node, read 2.37 mV off at tt. The held value is now read 5 ns before the select joins the bus.

## The extracted OTA doubled the whole-filter run time

Magic extracts one device per finger, so the drawn OTA came back as 136 transistors against 35 in the schematic, and the first CI run with it took 305 CPU-minutes (wall 46 minutes, eight simulations at once). layout/merge.py merges the fingers of each device into one multi-finger device (nf), drops the 14 shorted dummies and keeps every one of the 234 extracted capacitors. The ota bench at tt gave identical figures from both netlists, and at ff_hot the quiescent current moved from 113.0 to 112.1 uA and the gain from 62.9 to 63.7 dB, because the kit's threshold correction uses the device width, which the merged device gives whole as the schematic does. The ota bench took 17 s of CPU time against 54 s at tt.

## The slew ratio under mismatch

On the extracted OTA the settle bench's slew ratio under mismatch (8 samples at tt) still leaves the band. The falling slew spreads about seven times as far as the rising slew, because the pull-down path runs through the small nonlinear mirror M3A, whose edge of saturation is set by its one-finger replica. The attempts on the repaired OTA (`signoff sim CONFIG settle --corner tt`, private configurations for the first two):

| Attempt | Ratio at the corners | Ratio over 8 samples at tt | Falling slew sigma, V/us |
|---|---|---|---|
| M3B twelve fingers (gain 1.5), schematic OTA | 0.93 to 1.12 | 0.85 to 1.23, all inside | 16.9 |
| same, extracted OTA (CI run of ef75f03) | 0.83 to 0.96 | 0.71 to 1.17, 3 outside | not printed |
| both replicas four fingers wide at four times their current, schematic OTA | 0.74 at tt | 0.63 to 0.97, 5 outside | 20.0 |
| M3B eleven fingers (gain 1.375), extracted OTA (CI run of 31c1340 for the first two columns) | 0.87 to 1.02 | 0.80 to 1.33, 2 outside | 20.1 |

The wider replicas moved the nominal ratio and did not narrow the spread, so the replica's own mismatch is not what spreads the falling slew. The last attempt is adopted, since it centres the ratio at every corner and brings ss at -40 C with the passives low back into the band (0.84). Its spread, 0.80 to 1.33, is wider than the band allows at any centre (1.25 over 0.8), so slew_ratio_mismatch stays on the open list.

## The filter model

The model (model/) computes the filter from its capacitor counts and its blocks' simulations at the corner that signoff gives it, and compares its gain at 250 kHz with the whole transistor filter run at the same corner. model/equations.py holds the terms, each a function with its equation:

| Term | Source of its parameters |
|---|---|
| Transfer function of the unit counts, H(z) = a_in b z / ((1 + d) z^2 - (2 + d - a_fb b) z + 1) | unit capacitors counted by net in the netlist's scnet |
| Finite OTA gain, from charge conservation with each summing node at -V/A | Gm over output conductance of one OTA, output held at AG (model/ota_block.sp) |
| Linear settling in each phase, eps = exp(-t beta Gm / C_eff) | Gm, the phase's feedback factor and load from the counts and wire estimates, the P2 width of the transistor run |
| Slewing, C_eff dV/dt = I_out(beta (V_target - V)) | the OTA's output current against its input, output held at AG |
| Capacitor mismatch, sigma_C/C = A_C / sqrt(W L N) | the kit's MIM matching constant and the unit's size |
| Supply coupling, each OTA's input-referred supply gain and the early switches' channel charge through their gains to VOUT | a follower OTA with VDD driven, the switch sizes in the netlist, the native device's oxide |
| kT/C of every branch, 2 k T C a period | the counts |
| OTA noise, .noise of each OTA in its integrating network, sampled and folded | model/ota_block.sp with the sparse solver |

The gain at 250 kHz comes from a time-domain run of the model at the corner bench's amplitude (0.15 V), so slewing and finite gain act together. The whole response, the noise spectrum and the supply rejection against frequency come from the linear part and are written as tables into the run folder for the datasheet.

The first run at ss_hot gave 2.36 dB of gain error. The OTA delivers 8.9 uA into its held output at zero input there, its own offset, and the settling equation then stopped short of every target, because a current that does not vanish at zero error holds the output away from it. The drive curve is now centred on its zero crossing, and the offset stays a separate figure. The four corners then gave these figures (dev runs, `signoff sim signoff/auctra.toml model --corner C --samples 0`, extracted OTA):

| Corner | Model, dB | Transistors, dB | gain_error_db | Noise estimate, uVrms (kT/C, OTAs) | Ripple rejection, model, dB | CPU, s |
|---|---|---|---|---|---|---|
| tt | -3.073 | -3.115 | 0.042 | 281 (103, 262) | 43.3 | 54 |
| ss_hot | -3.092 | -3.113 | 0.021 | 275 (105, 254) | 46.1 | 51 |
| ss_cold | -3.067 | -3.042 | 0.026 | 229 (85, 213) | 44.8 | 57 |
| ff_hot | -3.075 | -3.167 | 0.092 | 341 (121, 319) | 41.7 | 50 |

The noise estimate misses the stretch row's 150 uVrms at every corner. Each OTA's output noise in its integrating network is about 20 nV/sqrt(Hz) and stays flat to 100 MHz or more, past the loop's crossover, so each phase samples about 230 uVrms at OTA2's output. The architecture's budget of 60 to 90 uVrms for the OTAs assumed a noise bandwidth set by the loads alone. The model's supply rejection at 100 kHz (42 to 46 dB) lies well under the ripple bench's figures (43 to 63 dB in the CI run of 31c1340), because its switch term, half of each switch's channel charge on each side, takes no account of the cancellation that the 2 : 1 switch sizes give in the circuit. With the OTA term alone the model gives 69.7 dB at tt. Both are first-order estimates and hold no row.

## The slew test's per-phase slew measured the ADC

The first measurement of the slewtest bench took the largest 20 to 80 percent rate within one P2 phase of each step, and gave 580 to 1680 V/us. The largest rate came 0.06 to 0.17 ns after P2 rose, as the ADC's capacitor, reset to AG, joined VOUT, so the figure measured the ADC switch's charge sharing. A phase of the slew test moves VOUT by at most about 110 mV, so OTA2 never slews hard there. Each slew is now the step's own 20 to 80 percent rate on the ADC samples, about 0.376 V/us both ways at every corner, and the settle bench holds the OTA's slew.

The first slewtest deck took VIN's source from the AG source, 0.3 V above it. It gave the same plateaus, but the run took 469 s at tt against 103 s, with 12 Newton iterations at each time point against 4. VIN's source now returns to ground.

## CPU time with the model, the slew test and the flow

The CI run of commit 31c1340 took 134.1 CPU-minutes. The model (about 54 s a corner), the slew test (about 100 s a corner), the flow (about 95 s), the logic bench and the new planted faults add about 13 CPU-minutes. These attempts were made to keep the whole run under 150 CPU-minutes. Each is a dev run against the figure of the CI run of 31c1340 at the same corner.

| Attempt | Bench and corner | Before | After | CPU before, s | CPU after, s | Kept |
|---|---|---|---|---|---|---|
| THD over one period in place of two (25.5 us) | thd, ss_cold | -59.51 dB | -55.79 dB | 220 | 129 | no, 3.7 dB off; tt -62.49 against -57.00 and ss_hot -65.58 against -59.07 |
| truncation tolerance 10 in place of 7 | corner, tt | -3.1153 dB | -3.1147 dB | 45.5 | 39.9 | no, see the next rows |
| same | passband, ff_hot | -0.1543 dB | -0.1671 dB | 266 | 233 | no, 0.013 dB against a tenth of the margin, 0.0096 dB |
| same | ripple, ss_cold | 42.87 dB | 45.51 dB | 262 | 250 | no, 2.6 dB against 0.29 dB |
| same | offset, tt | 16.21 mV | 16.12 mV | 45 | 42 | no, 16.42 mV at reltol 1e-5 |
| settle steps 1.8 us earlier, step cap 0.5 ns in place of 0.2 ns | settle, ss_hot | 32.95 ns, 67.91 and 78.06 V/us, 0.870 | 32.92 ns, 67.44 and 78.45 V/us, 0.860 | 55 | 27 | yes |
| same | settle, tt | 22.32 ns, 0.934 | 22.27 ns, 0.930 | 56 | 29 | yes |
| clock-generator bench step cap 1 ns in place of 0.2 ns | clkgen, ff_hot | gap 7.038 ns, advance 1.3630 ns | 7.037 ns, 1.3633 ns | 36 | 20 | yes |
| same | clkgen, ss_cold | gap 12.735 ns, longest 13.288 ns, advance 2.1037 ns | 12.702, 13.263, 2.1136 ns | 38 | 22 | yes |

The settle bench with both changes was rerun at reltol 1e-5 at ss_hot (dev runs). With the 0.2 ns cap it gave a slew ratio of 0.8649, with the 0.5 ns cap 0.8626, against 0.8644 and 0.8597 at reltol 1e-4, and the settling time 32.945 and 32.927 ns. The slew ratio moves by 0.005 against a tenth of its margin at ss_hot, 0.0064, the largest move of the adopted changes. With these two changes, the CI run of commit 4716583, which holds the model, the slew test, the flow, the logic bench and the three planted faults of the filter, took 141.3 CPU-minutes and 19 minutes of wall time on eight cores.

## A model run hung in the controller's co-simulation

In the first CI run with the model (commit 8d97abb) the model's whole-filter run at tt stopped at its first time step, with ngspice and its Icarus thread both waiting and no CPU time spent, while the other benches ran on. The deck loaded build/ctrl.vvp by its path, which other runs were loading at the same time, where signoff links the file into each plain deck's run folder under a name of that run's own. The model now does the same. The cause inside the co-simulation was not found, and that CI run was stopped by hand after 30 minutes.

## The noise estimate against the stretch row

The model's output noise estimate is 229 to 341 uVrms over the corners (CI run of 4716583), against the stretch row's 150 uVrms. At tt the OTAs give 262 uVrms of it and kT/C 103 uVrms. Three attempts were evaluated with the model's equations on the tt block simulations of the model bench (dev, commit 4716583), scaling every network capacitor and, where stated, the OTAs' currents. The sampled OTA noise was scaled with each OTA's load, since its noise bandwidth is beta Gm / C_eff and its density goes as 1/Gm.

| Attempt | Noise estimate, uVrms | kT/C, uVrms | Cost |
|---|---|---|---|
| as built | 281 | 103 | |
| every network capacitor doubled, same OTA | 245 | 73 | integrator 1's settling error rises from 3e-7 to 5e-4, and the settle bench's slews halve below 60 V/us |
| capacitors and OTA currents doubled | 245 | 73 | about twice the OTAs' 108 uA each, so the supply current passes 300 uA |
| capacitors and OTA currents four times | 209 | 52 | about four times the OTAs' current |

The estimate hardly falls because OTA2's sampled noise dominates, and its noise bandwidth is set by the fixed 2 pF ADC load rather than by the network. Reaching 150 uVrms needs an OTA whose noise is about four times lower in power for the same Gm, or a larger load on VOUT with the current to slew it, and either breaks the supply-current row. The row stays unmet on the open list with its best figure, 229 uVrms at ss_cold.

## The model's OTA deck spent a minute in gmin stepping

The first OTA deck of the model swept the drive input with a DC sweep in 10 mV steps. Every one of its 81 points failed plain Newton iteration and fell back to gmin stepping, so the deck took 60 s of CPU time at tt, 58 s of it in the sweep (dev runs of the deck alone). A slow transient ramp of the same input, 10 mV in 100 ns, gave the same currents (483.74 against 483.74 uA at -0.4 V of input, -587.55 against -587.55 uA at +0.4 V) in 1.7 s, and the deck now takes 5.3 s.

## .noise ran and kept no plot

The same deck first named the AG source, which had no AC value, as the input of each .noise analysis. ngspice ran the analysis and left no plot, so the spectra were never written and the model stopped on a missing table. The AG source now carries `ac 0`. The noise plots also take the next free numbers of all plots (noise4 and noise5 after four AC and transient plots), so the deck reads each spectrum with `setplot previous`.

## The first noise model counted the OTAs' noise twice over

The first model added each OTA's sampled output noise to its integrator's held value, as if the integrator kept it, which made the noise a random walk that the loop only just closed: 392 uVrms at tt. The OTA's noise is an error at its summing node, like an offset. The charge it leaves on the input capacitors is integrated, while its direct part is seen only in the sample that it falls in. The model now writes each integrator's held charge as its state and enters both OTAs' errors, sampled at the end of each phase, as inputs, and it gives 281 uVrms at tt. The same system gives gains of 2.09 and 1.09 at 100 kHz from OTA1's and OTA2's input errors to VOUT, against the architecture's 2.1 and 1.15.

## The controller's flow met two tool traps

The kit's KLayout DRC deck for sky130hd asks for four threads itself, more than a CI machine may give, so flow/run.sh runs a copy with one thread and stops if that line ever changes. OpenSTA's fanout check (`sta::max_fanout_violation_count`) crashed this OpenROAD with signal 11. The kit's Liberty sets no fanout limit, so flow/report.tcl counts only the slew and capacitance violations with the routing, antenna and DRC ones.

## The slews made symmetric by construction

A review of the finished build found that the two slews were different functions of the input. The sourced current passed one PMOS nonlinear mirror, while the sunk current passed a linear PMOS mirror of gain 2 and then an NMOS nonlinear mirror of gain 1.375, a gain chosen on the extracted core to centre the settle bench's ratio. The settle ratio spread from 0.80 to 1.32 under mismatch, and at every crossing of the specification's ranges it missed at 6 of 16, up to 3.16 at ff and -40 C.

### What set the ratio

The table below was made before the OTA was changed, with `make sensitivity CIRCUIT=<the previous circuit> RUNS=3` (scripts/sensitivity.py, dev runs on the schematic at tt, outside CI). Each row shifts one device's threshold magnitude by the kit's one-sigma mismatch for its size, through a source in series with its gate, in both OTAs of a bench. The drive ratios come from the drive bench, which sweeps one OTA alone (see below). The largest effects were the VCN replica's current source, which sets the pair drains' headroom, the pull-down path's linear mirror, and the VNTRI and VPTRI replicas, each a single small finger.

Base: slew ratio 1.0470, drive ratio at 0.1 V 1.6054, drive ratio at 0.4 V 0.7881.
| Device | Model | W, um | L, um | Sigma, mV | Slew ratio change | Drive ratio change at 0.1 V | Drive ratio change at 0.4 V |
|---|---|---|---|---|---|---|---|
| bias.XMP2 (VCN) | pfet_01v8_lvt | 1 | 1 | 10.89 | +0.2503 | +0.2193 | +0.1137 |
| ota.XM4AN | pfet_01v8 | 4 | 0.2 | 6.55 | -0.0587 | -0.1272 | -0.0116 |
| bias.XMP4A (VPTRI) | pfet_01v8 | 0.8 | 0.2 | 14.64 | -0.0101 | -0.1062 | -0.0069 |
| bias.XMN5A (VNTRI) | nfet_01v8 | 0.5 | 0.5 | 6.71 | +0.0839 | +0.0716 | +0.0228 |
| ota.XM1C | nfet_01v8_lvt | 10 | 0.5 | 2.44 | -0.0387 | -0.0831 | -0.0109 |
| bias.XMP5 (VNTRI) | pfet_01v8_lvt | 1 | 1 | 10.89 | -0.0764 | -0.0676 | -0.0197 |
| ota.XM4BN1 | pfet_01v8 | 4 | 0.2 | 6.55 | +0.0307 | +0.0651 | +0.0065 |
| ota.XM4BN2 | pfet_01v8 | 4 | 0.2 | 6.55 | +0.0307 | +0.0651 | +0.0065 |
| ota.XM1AN | nfet_01v8_lvt | 10 | 0.5 | 2.44 | +0.0179 | +0.0609 | +0.0010 |
| ota.XM9 | pfet_01v8_lvt | 4 | 1 | 5.45 | +0.0232 | +0.0585 | +0.0079 |
| ota.XM1CN | nfet_01v8_lvt | 10 | 0.5 | 2.44 | -0.0145 | +0.0393 | +0.0002 |
| bias.XMN4 (VPTRI) | nfet_01v8 | 1 | 1 | 3.36 | -0.0025 | +0.0390 | +0.0027 |
| bias.XMN2A (VCN) | nfet_01v8_lvt | 0.42 | 6 | 3.44 | -0.0347 | -0.0272 | -0.0106 |
| ota.XM1A | nfet_01v8_lvt | 10 | 0.5 | 2.44 | +0.0087 | -0.0340 | -0.0002 |
| ota.XM2AN | nfet_01v8_lvt | 10 | 0.5 | 2.44 | +0.0332 | +0.0272 | +0.0103 |
| ota.XM4A | pfet_01v8 | 4.8 | 0.2 | 5.98 | -0.0330 | +0.0107 | +0.0005 |
| bias.XMP3A (VCP) | pfet_01v8 | 0.42 | 0.3 | 16.50 | +0.0291 | +0.0195 | +0.0104 |
| ota.XM9N | pfet_01v8_lvt | 4 | 1 | 5.45 | +0.0062 | -0.0286 | -0.0000 |
| bias.XMN3 (VCP) | nfet_01v8 | 2 | 1 | 2.37 | -0.0206 | -0.0109 | -0.0056 |
| ota.XM4C | pfet_01v8 | 48 | 0.2 | 1.89 | +0.0001 | +0.0178 | +0.0012 |
| ota.XM3A | nfet_01v8 | 4 | 0.5 | 2.37 | +0.0004 | -0.0169 | -0.0012 |
| bias.XMP4C (VPTRI) | pfet_01v8 | 8 | 0.2 | 4.63 | -0.0026 | -0.0139 | -0.0009 |
| bias.XMN2C (VCN) | nfet_01v8_lvt | 2.5 | 0.5 | 4.88 | -0.0123 | -0.0073 | -0.0029 |
| ota.XM3B | nfet_01v8 | 5.5 | 0.5 | 2.02 | -0.0071 | +0.0117 | +0.0021 |
| ota.XM4B1 | pfet_01v8 | 4.8 | 0.2 | 5.98 | +0.0111 | -0.0073 | -0.0015 |
| ota.XM4B2 | pfet_01v8 | 4.8 | 0.2 | 5.98 | +0.0110 | -0.0073 | -0.0015 |
| ota.XM1BN | nfet_01v8_lvt | 10 | 0.5 | 2.44 | -0.0104 | +0.0001 | +0.0000 |
| bias.XMP3C (VCP) | pfet_01v8 | 1.6 | 0.2 | 10.35 | +0.0099 | +0.0061 | +0.0032 |
| ota.XM3C | nfet_01v8 | 96 | 0.5 | 0.48 | -0.0097 | -0.0058 | -0.0018 |
| ota.XMKN | nfet_01v8 | 1 | 1 | 3.36 | -0.0007 | +0.0080 | +0.0009 |
| ota.XM6 | pfet_01v8_lvt | 14 | 0.7 | 3.48 | -0.0031 | -0.0074 | -0.0025 |
| ota.XM1B | nfet_01v8_lvt | 10 | 0.5 | 2.44 | +0.0073 | -0.0016 | +0.0000 |
| ota.XMK | nfet_01v8 | 2.5 | 1 | 2.12 | +0.0073 | -0.0062 | -0.0002 |
| ota.XM4CN | pfet_01v8 | 40 | 0.2 | 2.07 | -0.0067 | -0.0042 | -0.0020 |
| ota.XM10 | pfet_01v8 | 3.2 | 0.15 | 8.45 | +0.0022 | +0.0062 | +0.0009 |
| ota.XM7 | pfet_01v8_lvt | 12 | 0.35 | 5.31 | +0.0056 | +0.0054 | +0.0016 |
| bias.XMP5C (VNTRI) | pfet_01v8_lvt | 1 | 0.5 | 15.40 | -0.0044 | -0.0028 | -0.0008 |
| ota.XM5 | nfet_01v8_lvt | 16 | 0.5 | 1.93 | +0.0018 | +0.0033 | +0.0010 |
| ota.XM10N | pfet_01v8 | 3.2 | 0.15 | 8.45 | +0.0009 | -0.0029 | -0.0000 |
| ota.XM2A | nfet_01v8_lvt | 10 | 0.5 | 2.44 | -0.0001 | -0.0028 | -0.0001 |
| bias.XMN5C (VNTRI) | nfet_01v8 | 12 | 0.5 | 1.37 | +0.0024 | +0.0015 | +0.0005 |
| ota.XMKC | nfet_01v8 | 2.5 | 0.5 | 3.00 | -0.0019 | -0.0001 | -0.0000 |
| ota.XM8 | nfet_01v8 | 4 | 0.5 | 2.37 | +0.0008 | +0.0014 | +0.0002 |
| bias.XMN4C (VPTRI) | nfet_01v8 | 1 | 0.5 | 4.75 | +0.0000 | +0.0009 | +0.0001 |
| ota.XM8N | nfet_01v8 | 4 | 0.5 | 2.37 | +0.0004 | -0.0007 | -0.0001 |
| bias.XMN3C (VCP) | nfet_01v8 | 2 | 0.5 | 3.36 | -0.0004 | -0.0003 | -0.0001 |
| ota.XM2B | nfet_01v8_lvt | 10 | 0.5 | 2.44 | +0.0004 | -0.0001 | +0.0000 |
| ota.XMKCN | nfet_01v8 | 1 | 0.5 | 4.75 | +0.0000 | +0.0002 | +0.0000 |
| ota.XM2BN | nfet_01v8_lvt | 10 | 0.5 | 2.44 | -0.0001 | -0.0000 | -0.0000 |

The previous circuit at ff, 1.9 V, passives low, against temperature (same runs):

| Temperature, C | Slew ratio | Drive ratio at 0.1 V | Drive ratio at 0.4 V |
|---|---|---|---|
| -40 | 3.0434 | 3.4329 | 2.9296 |
| 27 | 1.4843 | 1.8466 | 1.0907 |
| 85 | 0.9805 | 1.2598 | 0.8907 |

At ff the ratio moved from 0.98 at 85 C to 3.04 at -40 C, because the pull-down path's boost came from the NMOS mirror's replica, while the pull-up path's came from the PMOS mirror's.

### The new structure

Both output currents now pass the same PMOS nonlinear mirror. M4A, M4C and three copies of M4A (M4B1 to M4B3) make the pull-up mirror, and M4AN, M4CN and M4BN1 to M4BN3 are a device-for-device copy for the pull-down path, both cascoded from VPTRI. Each side recycles the other side's B device, so the sourced current is 3 N(I_M1A) - I_M1BN and the sunk current 3 N(I_M1AN) - I_M1B through a unity NMOS mirror, with one function N. The NMOS mirror is two equal self-cascoded stacks (M3C over M3A, M5 over M3B, all four gates on G3), so its gain is one whether its bottom devices are in saturation or in triode. M7 is M6's twin, so FU and FB rest at one level. The VPTRI replica is six fingers of the mirror at the mirrors' current per finger, and a replica error now moves both mirrors alike.

The attempts on the new structure, each a dev run of the ota (or drive), settle and ripple benches on a private copy of the circuit (schematic, `--samples 0`, build/dev/ota, not committed):

| Attempt | What changed | Finding |
|---|---|---|
| 1 | Both mirrors as the old pull-up mirror (K = 2), unity NMOS mirror 20/0.5 under 16/0.5 lvt, M7 as M6 | Settle 115.5 and 80.6 V/us, ratio 1.43 at tt. Static currents 260 and 194 uA at 0.1 V, 494 and 274 uA at 0.4 V. At 0.1 V M1AN was in triode with 79 mV across it, because its source Y stays one Vgs under INP while its drain is held by VCN |
| 2 | VCN replica's triode device from L = 6 to 12 um, so the pair drains sit about 0.36 V over the tail | Ratio at 0.1 V 1.16, at 0.4 V 1.69. Settle ratio 1.34 (tt), 1.33 (ss_hot), 1.48 (ss_cold) |
| 3 | Mirrors twice as wide (twelve fingers of 0.8 um) | Ratio at 0.1 V 1.006, at 0.4 V 1.64, settle 1.55 at tt. At 0.4 V G4 fell to 0.15 V with X while G4N stopped at 0.39 V, just over Y. A single-ended input moves X with INN but leaves Y at INP less one Vgs, so with INP held the pull-up gate can always swing further |
| 4 | Clamp devices from VDD on each mirror gate, gate on VCN, 5, 10 and 20 um | Currents at 0.4 V 260 and 252 uA (10 um), symmetric, but the clamp level sat near G4's rest level and cut the current at 0.1 V to 131 uA |
| 5 | Clamp gate on VNTRI, made from one clamp finger over a long lvt triode device (L = 3 to 12 um) | The clamp level follows the tail as the VCN replica does. L = 6 to 6.5 um puts it just over the level at which Y stops G4N |
| 6 | Gain three (M4B three copies of M4A), floor 2.5 uA, I0 10 uA | Settle ratio 1.17, 1.09, 1.16, 1.21 at tt, ss_hot, ss_cold, ff_hot, but 53.9 and 49.5 V/us at ss_hot, and 58.5 and 53.1 degrees of loop margin at tt and ff_hot |
| 7 | M6 and M7 20/0.5, M5 and M3C 24 to 32 um, pair cascodes 5/0.25 | Currents at ss_hot met every row. The four pair drains cost the most margin per femtofarad (probe runs with 20 fF added to one group of nets at a time: 2.7 degrees for the pair drains, 1.9 for G4 and G4N, 0.6 for G3 or for FU and FB, under 0.1 for X and Y), so the short cascodes gave 3.3 degrees |
| 8 | I0 from 10 to 5 uA (M9 a copy of the bias diode) | Gm 0.99 mS at tt, loop margin 67.8 and 63.1 degrees at tt and ff_hot, supply current 22 uA lower for each OTA |
| 9 | Gain two, mirrors of 20 fingers, I0 7 uA | Loop margin 71.7 and 67.6 degrees, but the settle ratio rose to 1.22 to 1.27 at tt, since the OTA then drives the step in its square-law range, where the input's own asymmetry shows in full |
| 10 | M4 at L = 0.25 um, twelve fingers of M4C 7 um wide, floor 3.75 uA, M6 and M7 24/0.5, M3A and M3B 20/0.5 | Adopted. Extracted loop margin 61.8 degrees at ff_hot (below) |
| 11 | I0 7.5 uA, with the floor at 3.75 and 5 uA, and M4 at L = 0.3 um | Ripple rejection at ss_cold rose from 40.1 to 42.4 to 44.4 dB (schematic), but the loop margin at ff_hot fell to 60.7 to 61.8 degrees on the schematic, about 57 to 58 degrees extracted, and the gain at ss_hot to 58.5 dB |
| 12 | I0 6.25 uA, floor 3.75 and 5 uA | Ripple 40.3 and 41.4 dB at ss_cold, loop margin 62.7 and 64.0 degrees at ff_hot on the schematic, gain 59.2 and 58.0 dB |

The clamp devices MD and MDN hold both mirror gates above one level, so both mirrors top out at one current, which makes the large-signal drive symmetric by construction. VNTRI, the triode limit of the nonlinear mirrors, is that level.

The remaining difference between the slews is the settle bench's own input. A private copy of the deck that wrote VG2 (dev run at tt, attempt 6) showed the rising step pulling VG2 0.335 V below AG and the falling step pushing it only 0.286 V above, because the falling step's charge arrives through the native summing switch with its source pushed up, where it conducts least. The OTA's two static currents at 0.1 V agree within 4 percent at every corner, and the settle ratio follows the static ratio at those two inputs.

### The adopted OTA

The figures below come from dev sign-off runs of the working tree, extracted OTA (`signoff run signoff/ota.toml -j 1` and `signoff run signoff/auctra.toml`). The filter's figures from the CI run are in the README.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| Sourced and sunk current at 0.1 V, uA | 252, 243 | 160, 160 | 227, 221 | 200, 197 |
| Loop margin, least of five cases, deg | 67.0 | 68.3 | 71.4 | 61.8 |
| Open-loop gain, dB | 62.6 | 60.3 | 64.1 | 60.9 |
| Gm, mS | 0.94 | 0.82 | 0.95 | 0.95 |
| Settle slew rise and fall, V/us | 202.5, 168.5 | 88.1, 74.6 | 104.0, 83.6 | 282.8, 262.3 |
| Settle slew ratio | 1.202 | 1.180 | 1.244 | 1.078 |

Over the eight mismatch samples at tt the settle ratio spans 1.196 to 1.239, against 0.80 to 1.32 before. Each OTA now draws about 70 uA at tt, against 101 uA, and the supply bench gives 195.5 uA for the filter. The output offset at tt is 0.4 mV.

Three rows that held before now miss, each after the attempts above: the filter's ripple rejection at ss_cold (39.31 dB against 40), because OTA2 settles the switches' supply-dependent kicks more slowly at the lower Gm; the OTA's own supply rejection at ss_hot (59.96 dB against 60); and the static drive ratio at 0.4 V at ff_hot (1.251 against 1.25). Raising I0 recovers the ripple (attempt 11) and costs the loop margin that the extracted core needs, so the three stand on the open list.

The table was made once more on the adopted circuit (`make sensitivity RUNS=3`, dev runs, schematic). Every device now moves the settle ratio by less than 0.016 for one sigma, against 0.25 for the VCN replica's source before, and the drive ratio at 0.1 V is set mostly by the input and follower devices' offset.

Base: slew ratio 1.2463, drive ratio at 0.1 V 1.0201, drive ratio at 0.4 V 1.2269.
| Device | Model | W, um | L, um | Sigma, mV | Slew ratio change | Drive ratio change at 0.1 V | Drive ratio change at 0.4 V |
|---|---|---|---|---|---|---|---|
| ota.XM1CN | nfet_01v8_lvt | 10 | 0.5 | 2.44 | +0.0006 | +0.0710 | +0.0001 |
| ota.XM1AN | nfet_01v8_lvt | 10 | 0.5 | 2.44 | -0.0019 | +0.0705 | +0.0006 |
| ota.XM1A | nfet_01v8_lvt | 10 | 0.5 | 2.44 | +0.0007 | -0.0682 | -0.0020 |
| ota.XM1C | nfet_01v8_lvt | 10 | 0.5 | 2.44 | -0.0058 | -0.0649 | -0.0046 |
| ota.XM9 | pfet_01v8_lvt | 2 | 1 | 7.70 | -0.0102 | +0.0614 | +0.0040 |
| ota.XM9N | pfet_01v8_lvt | 2 | 1 | 7.70 | +0.0087 | -0.0595 | -0.0000 |
| ota.XM4A | pfet_01v8 | 9.6 | 0.25 | 3.78 | -0.0148 | +0.0223 | +0.0004 |
| ota.XM4AN | pfet_01v8 | 9.6 | 0.25 | 3.78 | +0.0074 | -0.0220 | -0.0013 |
| bias.XMP5 (VNTRI) | pfet_01v8_lvt | 1 | 1 | 10.89 | +0.0155 | +0.0009 | +0.0172 |
| ota.XM4C | pfet_01v8 | 84 | 0.25 | 1.28 | +0.0004 | +0.0168 | +0.0008 |
| ota.XM4CN | pfet_01v8 | 84 | 0.25 | 1.28 | -0.0050 | -0.0162 | -0.0011 |
| bias.XMP2 (VCN) | pfet_01v8_lvt | 1 | 1 | 10.89 | +0.0047 | +0.0068 | +0.0098 |
| ota.XMKN | nfet_01v8 | 1.5 | 1 | 2.74 | -0.0040 | +0.0086 | +0.0007 |
| ota.XMK | nfet_01v8 | 1.5 | 1 | 2.74 | +0.0004 | -0.0085 | -0.0002 |
| ota.XM4BN1 | pfet_01v8 | 9.6 | 0.25 | 3.78 | -0.0008 | +0.0084 | +0.0032 |
| ota.XM4BN2 | pfet_01v8 | 9.6 | 0.25 | 3.78 | +0.0036 | +0.0084 | +0.0032 |
| ota.XM4BN3 | pfet_01v8 | 9.6 | 0.25 | 3.78 | +0.0036 | +0.0084 | +0.0032 |
| ota.XM4B1 | pfet_01v8 | 9.6 | 0.25 | 3.78 | -0.0025 | -0.0082 | -0.0025 |
| ota.XM4B2 | pfet_01v8 | 9.6 | 0.25 | 3.78 | -0.0030 | -0.0082 | -0.0025 |
| ota.XM4B3 | pfet_01v8 | 9.6 | 0.25 | 3.78 | -0.0029 | -0.0082 | -0.0025 |
| bias.XMP4A (VPTRI) | pfet_01v8 | 4.8 | 0.25 | 5.35 | +0.0079 | -0.0013 | +0.0009 |
| ota.XM3C | nfet_01v8_lvt | 24 | 0.5 | 1.58 | -0.0073 | -0.0036 | -0.0034 |
| ota.XMDN | nfet_01v8_lvt | 20 | 0.5 | 1.73 | -0.0070 | -0.0008 | -0.0031 |
| ota.XM6 | pfet_01v8_lvt | 24 | 0.5 | 3.14 | -0.0056 | -0.0016 | -0.0044 |
| ota.XM3B | nfet_01v8 | 20 | 0.5 | 1.06 | -0.0018 | +0.0053 | +0.0032 |
| ota.XM3A | nfet_01v8 | 20 | 0.5 | 1.06 | -0.0020 | -0.0052 | -0.0030 |
| ota.XM8N | nfet_01v8 | 4 | 0.5 | 2.37 | -0.0050 | -0.0011 | -0.0002 |
| bias.XMN4 (VPTRI) | nfet_01v8 | 1.75 | 1 | 2.54 | -0.0050 | +0.0006 | -0.0004 |
| ota.XMD | nfet_01v8_lvt | 20 | 0.5 | 1.73 | +0.0016 | +0.0009 | +0.0046 |
| ota.XM5 | nfet_01v8_lvt | 24 | 0.5 | 1.58 | +0.0042 | +0.0036 | +0.0037 |
| ota.XM7 | pfet_01v8_lvt | 24 | 0.5 | 3.14 | +0.0039 | +0.0015 | +0.0041 |
| ota.XM10N | pfet_01v8 | 3.2 | 0.15 | 8.45 | -0.0001 | -0.0040 | +0.0000 |
| ota.XM10 | pfet_01v8 | 3.2 | 0.15 | 8.45 | +0.0003 | +0.0038 | +0.0003 |
| ota.XM2AN | nfet_01v8_lvt | 5 | 0.25 | 4.88 | -0.0010 | +0.0031 | +0.0021 |
| bias.XMN5A (VNTRI) | nfet_01v8_lvt | 0.42 | 6.5 | 3.30 | -0.0029 | -0.0002 | -0.0023 |
| ota.XM2B | nfet_01v8_lvt | 5 | 0.25 | 4.88 | -0.0025 | +0.0000 | +0.0000 |
| ota.XM2BN | nfet_01v8_lvt | 5 | 0.25 | 4.88 | -0.0023 | +0.0000 | +0.0000 |
| ota.XM2A | nfet_01v8_lvt | 5 | 0.25 | 4.88 | +0.0004 | -0.0020 | -0.0004 |
| ota.XM1BN | nfet_01v8_lvt | 10 | 0.5 | 2.44 | -0.0017 | +0.0001 | +0.0000 |
| bias.XMP3A (VCP) | pfet_01v8 | 0.42 | 0.3 | 16.50 | +0.0014 | +0.0001 | -0.0008 |
| bias.XMN5C (VNTRI) | nfet_01v8_lvt | 2.5 | 0.5 | 4.88 | -0.0013 | -0.0000 | -0.0006 |
| ota.XM8 | nfet_01v8 | 4 | 0.5 | 2.37 | -0.0013 | +0.0011 | +0.0001 |
| ota.XM1B | nfet_01v8_lvt | 10 | 0.5 | 2.44 | +0.0012 | -0.0001 | +0.0000 |
| bias.XMN3C (VCP) | nfet_01v8 | 2 | 0.5 | 3.36 | -0.0012 | +0.0000 | +0.0000 |
| bias.XMN3 (VCP) | nfet_01v8 | 2 | 1 | 2.37 | +0.0010 | -0.0001 | +0.0004 |
| bias.XMN2A (VCN) | nfet_01v8_lvt | 0.42 | 12 | 2.43 | +0.0001 | -0.0004 | -0.0007 |
| bias.XMP5C (VNTRI) | pfet_01v8_lvt | 1 | 0.5 | 15.40 | -0.0001 | +0.0000 | +0.0006 |
| bias.XMP3C (VCP) | pfet_01v8 | 1.6 | 0.2 | 10.35 | -0.0005 | +0.0000 | -0.0002 |
| bias.XMP4C (VPTRI) | pfet_01v8 | 42 | 0.25 | 1.81 | +0.0004 | -0.0000 | +0.0000 |
| bias.XMN2C (VCN) | nfet_01v8_lvt | 2.5 | 0.25 | 6.90 | -0.0000 | -0.0002 | -0.0003 |
| ota.XMKC | nfet_01v8 | 1.5 | 0.5 | 3.88 | +0.0003 | -0.0001 | +0.0000 |
| ota.XMKCN | nfet_01v8 | 1.5 | 0.5 | 3.88 | +0.0000 | +0.0001 | +0.0000 |
| bias.XMN4C (VPTRI) | nfet_01v8 | 1.75 | 0.5 | 3.59 | +0.0000 | +0.0000 | +0.0000 |

The adopted circuit at ff, 1.9 V, passives low, against temperature (same runs):

| Temperature, C | Slew ratio | Drive ratio at 0.1 V | Drive ratio at 0.4 V |
|---|---|---|---|
| -40 | 1.2992 | 1.1201 | 1.3485 |
| 27 | 1.1869 | 1.0275 | 1.2790 |
| 85 | 1.1349 | 1.0024 | 1.2471 |

### Noise by device

The OTA's output noise by device comes from .noise at tt of OTA2 in its integrating network, the network of the model's OTA deck, integrated over the model's band (`make noise`, scripts/ota_noise.py, dev runs, schematic OTA). ngspice has no periodic noise analysis, so these are estimates of one phase's continuous-time noise. The previous OTA gave 233.5 uVrms in all:

| Device | Role | Output noise, uVrms | Share of power, % |
|---|---|---|---|
| OTA2 XM1C | Cross-coupled flipped voltage followers | 97.76 | 17.54 |
| OTA2 XM1CN | Cross-coupled flipped voltage followers | 88.64 | 14.42 |
| OTA2 XM1AN | Split input pairs on the adaptive tail nodes X and Y | 82.02 | 12.34 |
| OTA2 XMK | Keep a floor current in the pull-up mirror | 65.28 | 7.82 |
| OTA2 XM1A | Split input pairs on the adaptive tail nodes X and Y | 62.38 | 7.14 |
| OTA2 XM4AN | Down-path input mirror, cascode on VCP | 59.69 | 6.54 |
| OTA2 XM3A | Pull-down nonlinear mirror, cascode on VNTRI | 55.71 | 5.70 |
| OTA2 XM4A | Pull-up nonlinear mirror, cascode on VPTRI | 47.71 | 4.18 |
| OTA2 XMKN | Keep a floor current in the down-path mirror | 43.85 | 3.53 |
| OTA2 XM3B | Pull-down nonlinear mirror, cascode on VNTRI | 42.40 | 3.30 |
| OTA2 XM9 | Cross-coupled flipped voltage followers | 39.66 | 2.89 |
| OTA2 XM9N | Cross-coupled flipped voltage followers | 35.83 | 2.36 |

The adopted OTA gives 238.1 uVrms:

| Device | Role | Output noise, uVrms | Share of power, % |
|---|---|---|---|
| OTA2 XM1CN | Cross-coupled flipped voltage followers | 96.02 | 16.26 |
| OTA2 XM1C | Cross-coupled flipped voltage followers | 84.36 | 12.55 |
| OTA2 XM1A | Split input pairs on the adaptive tail nodes X and Y | 74.55 | 9.80 |
| OTA2 XM1AN | Split input pairs on the adaptive tail nodes X and Y | 73.32 | 9.48 |
| OTA2 XMK | Pull-up nonlinear mirror, cascode on VPTRI | 72.47 | 9.26 |
| OTA2 XMKN | Pull-down nonlinear mirror, a device-for-device copy of the pull-up mirror | 71.40 | 8.99 |
| OTA2 XM4A | Pull-up nonlinear mirror, cascode on VPTRI | 60.16 | 6.38 |
| OTA2 XM4AN | Pull-down nonlinear mirror, a device-for-device copy of the pull-up mirror | 59.03 | 6.15 |
| OTA2 XM3B | Unity NMOS mirror of two equal stacks | 53.17 | 4.99 |
| OTA2 XM3A | Unity NMOS mirror of two equal stacks | 51.75 | 4.72 |
| OTA2 XM9N | Cross-coupled flipped voltage followers | 38.53 | 2.62 |
| OTA2 XM9 | Cross-coupled flipped voltage followers | 33.97 | 2.04 |

The input and follower devices give about half the power in both. The two floor sources MK and MKN give 18 percent, since each feeds its mirror's input, and the 3.75 uA floor that keeps the mirror inputs' pole high for the loop margin makes them the next largest. The model's estimate at tt rose from 281.4 uVrms (CI run of 4716583) to 287.7 uVrms (dev sign-off run of the working tree, extracted OTA), 2 percent, against the aim that it not rise. A floor of 2.5 uA gave 235.2 uVrms in the same tool, but 0.8 degrees less loop margin on the extracted core, which the core does not have.

### The ota bench's drive sweep moved to a bench of its own

With the new OTA the ota bench's operating point fell back to ngspice's transient operating point and ran for more than ten minutes at tt, and in runs with one threshold shifted its DC sweep of the drive input failed at one point or another. Its five loops close through 1 TOhm, and the sweep re-solves all of them at every point, while the same OTA swept alone beside the bias generator converges at every point without gmin stepping. The loops now start from `.nodeset` at AG, and the drive currents come from benches/drive.sp, a deck of one OTA with its output held at AG. A transient ramp of the input in place of the DC sweep was tried and dropped, because it stopped on a time step too small in five of the shifted runs. The ota bench's sixth case, OTA2 holding with no load at all, which the design notes used once and no row held, was removed: on the previous OTA it had a negative margin, and in a transient it oscillated.

### The drawn core

layout/ota.py's device table follows the new circuit, with the mirrors interdigitated in pairs of fingers (A B1 B2 B3 three times, then mirrored), the two mirrors in rows of their own arranged alike, M3A with M3B and M3C with M5 interleaved, and the clamp devices interleaved in the pair-cascode row. Six floorplans were drawn and extracted (dev runs, `signoff sim signoff/ota.toml ota --corner ff_hot`) with the floor at 2.5 uA and M4C fingers 7 um wide:

| Layout | Area, um2 | Wiring, fF | G4 and G4N, fF | Least margin at ff_hot, deg |
|---|---|---|---|---|
| previous rows with the new devices, clamp at the pair row's end | 2121 | 244.7 | 27.0, 26.2 | 58.91 |
| clamp in its own row, pair row not flipped | 2253 | 245.0 | 27.3, 26.7 | 58.65 |
| pair drains on the cascodes' middle strips, cascode row M4C M6 M7 M4CN | 2078 | 245.6 | 26.8, 25.9 | 58.96 |
| both mirrors side by side in one row | 3394 | 280.5 | 25.6, 25.4 | 58.89 |
| pull-down half below the input row, pull-up half above | 3147 | 313.2 | 28.5, 25.5 | 58.52 |
| as the third, shunts at both ends of the input row (drawn) | 2078 | 244.8 | 26.8, 25.9 | 59.02 |

With every wiring capacitor removed from a copy of the extraction the margin was 63.67 degrees, so the wiring costs about 4.7 degrees, and most of G4's 26 fF lies in the mirror's own gate poly and strips. The circuit gave the last degree: the floor went from 2.5 to 3.75 uA, which raises the mirror inputs' pole, and the drawn core then gave 61.79 degrees at ff_hot and 60.32 dB of gain at ss_hot (`signoff run signoff/ota.toml -j 1`, dev run, SIGNOFF PASS).

## Supply rejection by construction

The symmetric OTA brought the ripple row under its limit at slow and cold, 39.31 dB at ss_cold and 39.90 dB at ss, 1.7 V, -40 C with the passives low. The network had held the switches' supply term down by balancing the AG switch's channel charge against the summing switch's at a 2 to 1 size ratio, a balance that holds near tt and not for slow, cold NMOS. The term is now removed instead of balanced.

### Ripple paths at slow and cold

scripts/ripple_paths.py copies a tree, moves one group of blocks onto a clean DC rail at the corner's supply (a `.global` source in the copy's deck), and runs the ripple bench on each copy. The table below was made on the circuits of commit eef9807 with `python3 scripts/ripple_paths.py --source <checkout of eef9807> --jobs 6` (dev runs, extracted OTA, `--samples 0`).

| Path on a clean supply | ss_cold, dB | ss_1v7_cold_low, dB |
|---|---|---|
| none, as built | 39.31 | 39.90 |
| clock generator | 45.37 | 45.27 |
| OTA1 | 40.45 | 40.74 |
| OTA2 | 41.92 | 42.24 |
| both OTAs | 44.06 | 43.86 |
| bias generator | 34.37 | 34.87 |
| switch network (wells, bulks and the hold-phase logic) | 38.58 | 39.73 |
| test-bus mux | 39.54 | 39.31 |
| early-phase drivers only (P1E and P2E) | 37.22 | 36.90 |

The clock generator is the largest single path, and the two OTAs together the next. The bias generator alone on a clean rail makes things worse, because its VDD-referred lines are meant to follow the rail that the OTAs' PMOS sources sit on. Holding only the early-phase drivers' high level fixed also made things worse: the early switches' supply term had been cancelling part of another supply term of the clock path, which is the one-corner balance that the review found. The repair therefore had to take the early switches' charge out of the supply altogether, including the part that the balance had hidden, and the OTA's own supply paths were taken in hand at the same time (below).

### The early switches' gate level

The early phases P1E and P2E and their new complements P1EB and P2EB now swing from VSS to VSW instead of VDD. The bias generator makes VSW as one native diode's Vgs over AG (nfet_03v3_nvt, 1.5 by 0.9 um, the switches' own device and body), fed with about 10 uA from a 24 by 4 um lvt PMOS on VBP, and decoupled by 1.6 pF of MIM. The native switches' overdrive at AG is then the diode's own, and VSW follows VDD only through the long source's output conductance. The early drivers in the clock generator take their PMOS sources from VSW, and their inputs still swing to VDD, which holds those PMOS off. The diode's current returns through the AG pin.

| Figure, dev runs of the bias generator alone | tt | ss, -40 C, 1.7 V | ss, 85 C, 1.7 V | ff, -40 C, 1.9 V | ff, 85 C, 1.9 V |
|---|---|---|---|---|---|
| VSW, V | 1.275 | 1.331 | 1.300 | 1.255 | 1.223 |
| VSW under VDD, V | 0.525 | 0.369 | 0.400 | 0.645 | 0.677 |
| VSW against VDD at 100 kHz, dB | -34.6 | -32.2 | -29.0 | -37.2 | -35.9 |

Two other sources were tried first (dev runs of the bias generator alone): a native follower from VDD with its gate on a diode over AG gave VSW only 0.15 to 0.22 V over AG and -22 to -27 dB, because the follower's own Vgs rises with its body effect, and a cascode on VCP under the long source went into triode for want of headroom and gave -23 dB at ss_hot.

The start-up bench now holds VSW at its final level, between 0.2 and 0.55 V over AG, read once a period just before P2 falls, because each early-phase edge draws VSW down by about 35 mV for a few ns. At tt it ends 0.373 V over AG (dev run).

The ripple bench with the new gate drive and the transmission-gate summing switches (commit 29f5600, old OTA, dev runs) gave 48.78 dB at ss_cold, 50.82 dB at tt and 44.03 dB at ff_hot, against 39.31 dB at ss_cold before. With the OTA of the next sections as well, it gave 49.34, 47.20, 51.10 and 44.18 dB at ss_cold, ss_hot, tt and ff_hot (dev runs, commit 6ccc52e).

The filter model's supply term follows the change: the early NMOS switches' charge per volt of gate level is multiplied by VSW's supply gain, which the model's OTA deck now reads from the bias generator at the corner, and the PMOS halves add no term, since they turn on with their gates at VSS. The model's ripple estimate at tt went from 43.88 dB to 68.01 dB, far above the transistors' 51.10 dB, so a supply path that the model does not hold (for example the clock edges' timing, which moves with VDD) now sets the transistor figure.

### Summing paths that conduct alike both ways

Each summing-node switch was a native NMOS alone, whose drive is VSW (before, VDD) less the lower of its terminals, so the falling step's charge, which pushes the top plate above AG, reached the summing node more weakly than the rising step's. Each summing switch is now a transmission gate: the native NMOS (2 by 0.5 um) on P1E or P2E, and an lvt PMOS (4 by 0.35 um) on P1EB or P2EB in a well on VSW. A probe of the gate's 10 mV resistance with VSW from the bias generator (`python3 scripts/switch_probe.py`, dev runs) gave 1.1 to 1.7 kOhm from 0.3 to 1.5 V at tt, ss_hot, ss_cold and ff_hot, and 0.74 to 1.19 kOhm at ff_1v7_cold_high. The PMOS turns on with its gate at VSS, so its channel charge does not depend on VSW either, and its well on VSW keeps its junctions off VDD.

scripts/settle_paths.py copies a tree, makes its settle deck also write VG2 and the stimulus plates, and prints the excursions of both steps with the settle figures (`python3 scripts/settle_paths.py --tree before=<checkout of eef9807> --tree after=. --corners tt,ff_1v7_cold_high`, dev runs). The static ratios come from the drive bench at the same corner.

| Circuit | Corner | VG2 below AG, rising step, mV | VG2 above AG, falling step, mV | Settle slews, V/us | Settle ratio | Static ratio at 0.1 V and 0.4 V |
|---|---|---|---|---|---|---|
| before (eef9807) | tt | 341 | 290 | 202.5, 168.5 | 1.202 | 1.014, 1.218 |
| before (eef9807) | ff_1v7_cold_high | 339 | 286 | 174.7, 124.8 | 1.400 | 1.188, 1.465 |
| transmission gates, previous OTA (29f5600) | tt | 328 | 302 | 197.9, 169.7 | 1.166 | 1.014, 1.218 |
| transmission gates, previous OTA (29f5600) | ff_1v7_cold_high | 327 | 302 | 169.7, 124.8 | 1.359 | 1.188, 1.465 |
| transmission gates and the OTA below (d7821a2) | tt | 328 | 302 | 167.7, 150.9 | 1.111 | 1.007, 1.132 |
| transmission gates and the OTA below (d7821a2) | ff_1v7_cold_high | 327 | 299 | 113.3, 99.8 | 1.135 | 1.024, 1.217 |

The transmission gate brings the two excursions from about 52 to 26 mV apart. With OTA2 replaced by an odd behavioural transconductor and the stimulus's signal-side gates made ideal (the script's diagnostic variants `symmetric-ota` and `ideal-signal-switches`), the summing path alone gives a ratio of 0.977 to 1.017 at tt, ss_hot, ff_hot and ff_1v7_cold_high. With the real stimulus gates it gives 1.044 to 1.053, because the stimulus's signal-side gate (a copy of the network's) has 0.19 kOhm at 0.3 V and 0.41 kOhm at 1.5 V. With the real OTA the settle ratio lies between the OTA's own static ratios at 0.1 V and 0.4 V at all 20 corners, so the OTA sets what remains. The attempts on the network (dev runs, private copies):

| Attempt | tt ratio | ff_1v7_cold_high ratio | Finding |
|---|---|---|---|
| summing PMOS 6 or 8 um, symmetric transconductor | | | 0.996 to 1.055 and 0.992 to 1.076 over four corners, against 1.019 to 1.053 at 4 um; the corners move apart, so 4 um stays |
| every summing gate on VG2 four times wider, stimulus too | 1.186 | 1.390 | settling 41.2 and 35.1 ns and a larger tail, from the wider wells on VSW; dropped |
| stimulus fed from 10 Ohm | 1.157 | 1.377 | the source does not set the ratio |
| signal-side PMOS 24 um in the network and the stimulus, P1B and P2B drivers doubled | 1.156 | 1.341 | evens the signal-side gate but moves the ratio by only 0.02 and doubles the P1B and P2B load that the ripple row depends on; not adopted |

The OTA's clamp (next section) then brought the ff, -40 C crossings from 1.27 to 1.38 down to 1.11 to 1.16 (settle bench, dev runs at 6a3876f).

The clock generator's bench loads each early phase with 0.2 pF, about four times the network's gates, and there the early phases' rise is the slowest edge, 1.75 to 5.67 ns at the 20 corners, because the last part of the edge waits for the 10 uA source to refill VSW's store. In the settle bench VSW dips about 30 mV at each rise of P2E and recovers within about 30 ns. The gaps (5.96 to 14.27 ns) and the advance (at least 1.32 ns) hold at every corner and crossing (clkgen bench, dev runs).

### The early kick fell on the sampling instant

The first ripple run under mismatch with the gate drive on VSW gave 28.30 to 51.71 dB over the eight samples at tt, three of them under 40 dB (dev run of `signoff sim signoff/auctra.toml ripple --corner tt -j 4` at d7821a2). A rerun of sample 8 that also wrote VG2, VSW and the controller's outputs showed OTA2 settled and every control line quiet, but VG2 and VOUT at the benches' sampling instant, 2 ns before P2 falls, moving with VDD by about 0.065 V/V and jumping by up to 1 mV from one period to the next. The early switches opened 1.75 ns before P2 fell in the nominal run and 2.0 ns before it in sample 8, so the sample fell on the kick that their opening gives VG2 and V2 (about 8 mV on VG2 for half a nanosecond), and the clock generator's delay, which moves with VDD, moved the sampled value with it. With P2E swinging to VSW instead of VDD, the native switches turn off earlier in the edge than before, which is what brought the kick up to the sampling instant.

The clock generator now holds each phase's fall 4.4 to 11 ns behind its early phase (6.6 ns at tt; a 9 fF MIM on each lag node, with the 2 uA tail), so the kick has settled on V1 and V2 before the benches sample and before the ADC's switch opens. The ADC then takes the settled value, kick included, which does not follow VDD. The non-overlap gaps, the phase high times and the PS and PA timing do not change, and the settle bench's own frozen phase keeps P2E high, so its figures do not see the kick. The OTA's own supply rejection under mismatch stayed at 66 to 93 dB over eight draws at tt (dev runs of the ota bench's deck with the kit's mismatch switched on), so the OTA was not the cause.

### The clamp tracks the floor

The pull-down mirror gate G4N cannot fall below its floor, the OTA's tail Y one follower Vgs under AG plus the triode drop of M2AN and M1AN. The clamp level VNTRI and the pair-drain level VCN both stood on long lvt triode devices on VSS, so at ff and -40 C the clamp sat 0.1 V under the floor and the pull-up mirror delivered more than the pull-down mirror (static drive ratio 1.465 at 0.4 V). The bias generator now makes YR, a copy of the tail, with one finger of the follower M1C (lvt 5 by 0.5 um, gate on AG) at M1C's current density and half of the shunt M8, and both triode devices stand on YR, so the clamp, the pair drains and the floor move together. The clamp devices MD and MDN are 0.25 um long, because at 0.4 V the pull-up pair sinks about twice the pull-down pair's current and the clamp takes the difference with a smaller fall of G4 when it is short. YR equals Y within 1 mV at tt.

| Attempt (dev runs, private copies, 29f5600) | Finding |
|---|---|
| XMP2 (VCN's source) 4 by 4 um | VCN ripple 0.134 V/V and 85.5 dB of OTA supply rejection at ss_1v7_hot_low, but only 1.8 uA from VBP and the pair drains 0.12 V lower at tt |
| XMP2 6 by 4 um | 57.1 dB; the headroom, not the length, sets VCN's ripple |
| tail replica YR with VCN's triode device L = 3 um and VNTRI's L = 2 um on it | clamp too high, 135 uA at 0.1 V at ss_hot; ratio 1.303 at ff_1v7_cold |
| VNTRI's triode device L = 4 um | 64 to 82 uA at 0.1 V at ss; the clamp cuts the small-signal drive |
| VNTRI L = 1 um on YR, VCN on VSS or on YR at L = 3 um | ratio 1.391 or 1.327 at ff_1v7_cold |
| VNTRI L = 1.5 um, VCN L = 3 um or 4 um | ratio 1.310 or 1.262 at ff_1v7_cold |
| MD, MDN and the VNTRI clamp finger at L = 0.25 um, VNTRI L = 1.5 um | ratio 1.249 or 1.206, but 276 or 285.5 uA sunk at 0.4 V at ss_cold |
| MD and MDN 30 by 0.25 um | ratio 1.177 to 1.187, 267 to 284 uA sunk at ss_cold; dropped |
| MD and MDN 20 by 0.25 um, VNTRI L = 1.25 um, VCN L = 4 um on YR | adopted |

The drive bench with the adopted circuit (extracted OTA, dev runs; the bench holds no capacitor, so each pair of passive crossings gives one result):

| Corner or crossings | Ratio at 0.1 V | Ratio at 0.4 V, before | Ratio at 0.4 V, after | Sunk at 0.4 V, uA |
|---|---|---|---|---|
| tt | 1.007 | 1.219 | 1.131 | 510.2 |
| ss_hot, ss_1v7_hot | 0.995 | 1.123 | 1.095 | 327.0 |
| ss_cold, ss_1v7_cold | 1.015 | 1.241 | 1.139 | 301.2 |
| ff_hot, ff_1v9_hot | 0.994 | 1.253 | 1.162 | 696.3 |
| ss_1v9_cold | 1.023 | 1.169 | 1.105 | 610.1 |
| ss_1v9_hot | 0.992 | 1.111 | 1.100 | 550.4 |
| ff_1v7_cold | 1.024 | 1.465 | 1.217 | 412.9 |
| ff_1v7_hot | 0.997 | 1.261 | 1.151 | 432.6 |
| ff_1v9_cold | 1.030 | 1.342 | 1.163 | 807.0 |

The clamp is still a source follower, so at ff and -40 C G4 stops about 45 mV under G4N (0.385 against 0.429 V), and the sunk current at 0.4 V at ss_cold holds its 300 uA row by about 1 uA. A higher clamp would cost that current, and a lower one the ratio at ff and -40 C.

### The OTA's own supply rejection

A private copy of the ota bench put an AC source between each bias line and the OTAs, one at a time, and read each line's own ripple with AC on VDD, at 100 kHz at ss_1v7_hot_low (commit 29f5600):

| Line | Ripple on the line, V/V | Output's sensitivity to the line, mV/V | Product, mV/V |
|---|---|---|---|
| VBP | 0.984 | 10.94 | referred to VDD, as designed |
| VCN | 0.411 | 3.81 | 1.56 |
| VCP | 0.935 | 0.90 | referred to VDD |
| VPTRI | 0.983 | 0.54 | referred to VDD |
| VNTRI | 0.133 | 0.005 | 0.0007 |
| VBN | 0.015 | 1.30 | 0.02 |

The total was 1.10 mV/V (59.15 dB). VCN, a line referred to VSS, carried 41 percent of the supply ripple, because it stood 0.29 V under VDD and its source XMP2 was near the edge of saturation. On YR the VCN node is stiffer, its ripple falls to 0.288 V/V, and the row rises to 63.92 dB there. Every locked corner and crossing is now at least 63.9 dB (ota bench, dev runs, extracted OTA), and the planted fault on VCN's triode device (tests/faults/vcn_level_gate.patch) drives VCN to VDD and takes the row to 48.3 to 52.0 dB at the four corners, so the fault is judged again.

### Noise

The OTA changes above raised the OTA's output noise in its integrating network from 238.12 to 238.64 uVrms (`make noise`, dev runs), and the model's estimate at tt from 287.69 uVrms (commit eef9807) to 288.39 uVrms (dev runs of the model bench). A copy with the clamp devices back at 0.5 um gave 238.43 uVrms, so they account for less than half of the rise and the bias generator's changes for the rest. The floor sources MK and MKN give about 18 percent of the OTA's noise power, so the floor went from 3.75 to 3.5 uA (MK and MKN 1.4 um wide, and the VPTRI replica's source 1.7 um, so the replica still carries six fingers' share of the mirrors' current). The OTA's noise fell to 236.07 uVrms, while the extracted core's least loop margin at ff_hot went from 61.56 to 61.23 degrees and its gain at ss_hot from 60.33 to 60.68 dB (`signoff run signoff/ota.toml -j 1`, dev run, SIGNOFF PASS). The drive currents moved by less than 3 uA.

The model's estimate in the CI run of 17f7852 is 285.68 uVrms at tt, against 287.69 uVrms at eef9807, and 227.3 to 346.9 uVrms over the corners, against 229.9 to 348.7 before, so it did not rise. The table by device on the final circuit (`make noise`, dev run, schematic OTA and bias generator) gives 236.07 uVrms in all, of which the bias generator gives 4.65 uVrms:

| Device | Role | Output noise, uVrms | Share of power, % |
|---|---|---|---|
| OTA2 XM1CN | Cross-coupled flipped voltage followers | 96.77 | 16.80 |
| OTA2 XM1C | Cross-coupled flipped voltage followers | 84.93 | 12.94 |
| OTA2 XM1A | Split input pairs on the adaptive tail nodes X and Y | 74.83 | 10.05 |
| OTA2 XM1AN | Split input pairs on the adaptive tail nodes X and Y | 73.53 | 9.70 |
| OTA2 XMK | Pull-up nonlinear mirror, cascode on VPTRI | 69.64 | 8.70 |
| OTA2 XMKN | Pull-down nonlinear mirror, a device-for-device copy of the pull-up mirror | 68.55 | 8.43 |
| OTA2 XM4A | Pull-up nonlinear mirror, cascode on VPTRI | 59.16 | 6.28 |
| OTA2 XM4AN | Pull-down nonlinear mirror, a device-for-device copy of the pull-up mirror | 58.00 | 6.04 |
| OTA2 XM3B | Unity NMOS mirror of two equal stacks | 52.10 | 4.87 |
| OTA2 XM3A | Unity NMOS mirror of two equal stacks | 50.67 | 4.61 |
| OTA2 XM9N | Cross-coupled flipped voltage followers | 38.84 | 2.71 |
| OTA2 XM9 | Cross-coupled flipped voltage followers | 34.20 | 2.10 |

## CPU time with the gate drive on VSW

The fresh-clone CI run of commit 2c94bb4 (`bash .ci/run` with an empty HOME, CI=true) passed, but took 184.7 CPU-minutes of user and system time (24.7 minutes on eight cores), against the 150 that CI may use. The run of eef9807 had taken 152.9 on the reviewing machine. The ripple bench alone took 4210 s of its 10,989 s of run folders, the passband bench 1283 s and the THD bench 1086 s. A ripple run at ss_cold now takes 102,883 time points against 99,376 at eef9807, 3.5 percent more, mostly from the early phases' edges, which now fall apart from the phases' own, and the new devices add about 5 percent to each point. The rest of the rise came from this machine, whose speed varies from day to day. The attempts, each on 15.5 us of the ripple deck at tt or on whole runs copied from the CI run's folders (dev runs with signoff's start-up file, one thread):

| Attempt | CPU time | Figures |
|---|---|---|
| as in CI | 90.8 s for 15.5 us | |
| controller's co-simulation removed, its buffers tied low | 91.5 s | same time points; the co-simulation costs nothing measurable |
| time step capped at 5 ns or 10 ns instead of 2 ns | 88.1 s, 88.2 s | 10 and 14 percent fewer points, but more iterations a point |
| device bypass (`.options bypass=1`) | 68.9 s | output samples within 0.034 mV |
| device bypass, whole runs | about a quarter less | passband at ff_hot -0.1566 against -0.1556 dB, THD at ss_cold -63.21 against -63.03 dB, offset at tt 10.27 against 10.25 mV, settle ratio at tt 1.113 against 1.112; ripple at tt 49.83 against 50.46 dB, at ss_cold 49.22 against 49.89 dB, and at ff_hot 46.74 against 42.41 dB |
| reltol 1e-5 without bypass, ripple at ff_hot | 551 s | 42.20 dB, so the deck's 42.41 dB stands and bypass is wrong for the ripple figure |

The whole-filter gain, offset, THD, start-up, bus, slew-test and supply decks were then given device bypass, and the ripple deck kept every device evaluated. The fresh-clone CI run of that commit (0547ae5) took 166.3 CPU-minutes and failed: at ff_hot the testbus bench saw a clock phase of 0.012 ns while the test code entered a bus mode, and the slew test's clock left the record, so bypass let the clock generator's logic glitch on a freeze edge. Bypass was removed from every deck. The CI run of 17f7852, without bypass, took 176.0 CPU-minutes (23.7 minutes on eight cores), still over the budget, and the overrun stands on the open list as ci_time. The ripple bench's twelve 55.5 us runs are 38 percent of it, and five ripple periods at eight mismatch samples leave no run to drop, so a cut has to come from the cost of each time point, for example fewer devices switching at each clock edge.

## A pad left at a rail moved the held integrator value

The testbus bench found the pad at its operating point and moved the input by only 0.3 Vpp, so the 10 pF pad never started more than about 0.3 V from the node that it was joined to. In production the pad is left wherever the tester or the previous test put it, often at a rail. Two benches now hold that case: buslow shows integrator 1 with VIN at AG + 0.3 V and the pad at VSS, and bushigh shows integrator 2 with VIN at AG - 0.3 V and the pad at VDD. Each keeps the pad at its rail from the tester's pin until 6.5 us, enters its bus mode at 6 us, and reads TBUS 2 us after the freeze against the node's value just before the select joins it. The tester's relay opens before the freeze, because the mux's off leakage would otherwise pull a floating pad 31 mV off VSS in 7 us at ff_hot, and an lvt PMOS of the mux leaks 0.7 uA from a pad at VDD there.

The node's value in the hold phase before the freeze is no good reference at 7 us. With VIN at AG - 0.3 V the filter still settles by about 0.6 mV a cycle at ff_hot, so that reference would count the filter's own settling as a bus error.

On the mux as it was, the dev runs (`signoff sim signoff/auctra.toml buslow --corner ff_hot` and the same for bushigh, extracted OTA, with VG1 and VG2 saved in a private copy of the deck) gave:

| Corner | buslow, mV | bushigh, mV |
|---|---|---|
| tt | 0.016 | 0.008 |
| ss_hot | 0.024 | 0.012 |
| ss_cold | 0.001 | 0.0004 |
| ff_hot | 3.214 | 16.37 |

When SEL1 closed, the low-resistance gate dumped the pad's charge into V1 faster than OTA1 could follow. V1 fell from 1.20 V to 0.57 V within a few ns, and C_A dragged VG1 from AG down to 0.290 V. At that excursion the native halves of the off summing switches conduct, so charge left C_A and V1 settled 3.2 mV low. With the pad at VDD, VG2 rose to 1.385 V, above VSW, where the lvt PMOS halves conduct, and V2 ended 16 mV high. The held charge moves for good, and the bus follows the corrupted node. A dev DC run of one off half at ff_hot, with AG on its far side and VSW at 1.177 V (the clkgen bench at ff_hot), gave these currents:

| Off half | Summing node | Current |
|---|---|---|
| native NMOS, W = 2 um, gate at VSS | 0.290 V | 1.95 uA |
| same | 0.55 V | 3.0 nA |
| same | 0.814 V | 0.1 pA |
| lvt PMOS, W = 4 um, gate and well on VSW | 1.385 V | 7.1 uA |
| same | 1.2 V | 0.42 uA |
| same | 1.003 V | 2.6 nA |

At tt and the ss corners the same steps left errors under 0.03 mV (table above).

### Repair

The mux's two transmission gates now meet on an inner node, which reaches TBUS through a res_high_po_0p35 of 10 um, 10.9 kOhm at tt and 9.1 to 12.8 kOhm over the corners and temperatures. A pad at a rail then draws at most about 150 uA, which the OTA delivers with about 0.1 V at its input. The resistor is the only change, and the gates keep their sizes.

| Corner | buslow, mV | bushigh, mV | testbus, mV | Lowest VG1, V (buslow) | Highest VG2, V (bushigh) |
|---|---|---|---|---|---|
| tt | 0.002 | 0.005 | 0.021 | | |
| ss_hot | 0.052 | 0.008 | 0.035 | | |
| ss_cold | 0.025 | 0.009 | 0.030 | | |
| ff_hot | 0.005 | 0.195 | 0.038 | 0.814 (0.290 before) | 1.003 (1.385 before) |

The figures are dev runs of the repaired circuit, on commit 43a182f's netlists, and the CI run of that commit gave the same figures at the four corners. With the 10 pF pad the bus settles with a time constant of 112 ns at ff_hot, 139 ns at tt and 179 ns at ss_hot, and comes within 2 mV of the node 1.15 us after the select at ss_hot, 1.35 us after the freeze. A larger resistor would cut the 0.2 mV left at ff_hot further, but by these time constants 15 kOhm would bring the bus within 2 mV only about 0.3 us before the read at ss_hot (an estimate, not simulated).

At the 16 crossings (`signoff sim runs/crossings.toml BENCH --corner CROSSING --samples 0`, dev runs) buslow gave at most 0.063 mV, bushigh at most 0.211 mV (ff, 1.9 V, 85 C, passives high), testbus at most 0.038 mV and a shortest bus phase of 81.5 ns (ss, 1.9 V, -40 C, passives high), and the stability bench gave the same margins as before the repair.

The datasheet's change from 10 directly to 01 follows the same path. In a dev deck that runs bushigh on and then sets TEST to 01, integrator 1 read 4.18 mV off its value before the bus modes at ff_hot on the old mux, because the corrupted V2 reached VG1 through C_fb in the frozen P1, and 0.56 mV on the repaired one, where the filter's own settling over those 4 us is part of the figure.
