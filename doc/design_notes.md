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
