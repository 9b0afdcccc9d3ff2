Auctra design review
====================

The plan was reviewed before design work by readers who had taken no part in it and who worked concrete cases through it by hand. Each finding below was checked against the plan's own equations, and the plan was changed without easing any limit of the specification. A second reading of the plan, also by hand and without simulation, gave cases 12 and 13. Cases 14 to 20 come from a reading of the filter as first built, on the schematic at every corner, by a reviewer who had no part in it, and each was checked by rerunning the bench named. Cases 21 to 25 come from a reading of the finished build, with the OTA drawn and extracted, against the specification, the reference OTA paper and the plan. Cases 26 to 29 come from a reading of the rebuilt, symmetric OTA, with a CI run and the settle and ripple benches at the crossings. The last column names the bench or run that covers each case, and every figure in the fixes comes from the CI run of commit 4716583 unless a design note is named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A settle bench that steps OTA2's non-inverting input needs 0.42 V there for a 0.6 V output step, so the falling step puts both inputs near 0.48 V, below the lvt threshold at ss_cold. Settling and slew would fail for a state that the filter never reaches.
     - critical
     - The non-inverting input stays at AG and a 0.6 pF stimulus branch, switched like a network branch, delivers the 0.69 pC step charge into VG2. Beta falls from 0.68 to 0.53, so the figure is conservative. The Gm target is 0.7 mS at ss_hot.
     - settle bench, rows settling_time, slew_rise, slew_fall, slew_ratio
   * - 2
     - OTA2's supply error reaches VOUT with a gain of 1.15 at 100 kHz and OTA1's with 2.1, so two OTAs at 54 dB use the whole ripple budget.
     - major
     - Each OTA needs 60 dB of supply rejection at 100 kHz in its own loop, and the ripple budget is split by mechanism. The switch-injection term is measured once with the dummies removed.
     - ripple bench, rows ripple_rejection and ripple_rejection_mismatch, ota bench row ota_supply_rejection, design notes
   * - 3
     - Integrator 1 holding in P2 with only 1 pF on V1 has a loop crossover of 0.83 Gm/pF, twice any other case, which would need mirror poles above 450 MHz at ff_hot.
     - major
     - C_L1 = 2.2 pF on V1 brings the hold crossovers to 0.41 and 0.34 Gm/pF.
     - stability bench, row phase_margin (OTA1 in P2)
   * - 4
     - C_A = 4.59 and C_B = 1.79 branch units cannot be built from whole units, and rounding to 5 and 2 puts 250 kHz at -3.87 dB.
     - major
     - One 0.1 pF unit with counts 5 : 23 : 9, which gives -3.06 dB at 250 kHz.
     - corner bench, row corner_gain
   * - 5
     - With 0.25 pF branches the kT/C noise is 149 uVrms at 27 C, before OTA noise, against the 150 uVrms stretch row.
     - major (stretch)
     - Branches of 0.5 pF, for about 105 uVrms of kT/C noise.
     - model bench, stretch row noise, unmet at 229 to 341 uVrms (design notes, the filter model)
   * - 6
     - Codes held for 2 us put the bus sample after the select had dropped, because the freeze lands 0.3 to 1 us after the code changes.
     - major
     - Codes 01, 00 and 10 are held 4 us each. The measurement finds the freeze from P1 and P2 and fails if the select is low at the sample.
     - testbus bench, row bus_error
   * - 7
     - V1 equals V2 at DC, so a DC input cannot tell the nodes apart and swapped selects would pass.
     - major
     - The bus is read while a 250 kHz signal moves, and each bus value is compared with its own node's held value.
     - testbus bench, row bus_error; fault_logic, which swaps the selects and is caught by the logic bench
   * - 8
     - A skew between separately synchronised TEST pins shows code 11 for one cycle, and the STEP swap then disturbs V2 for 3.4 us.
     - major
     - A code is accepted after two equal synchronised samples, and every change passes through normal mode.
     - logic bench, row logic_bench
   * - 9
     - The slew test never ran on transistors, so a wrong swap sense or an overlap of PS and PA would pass.
     - major
     - The clock generator latches STEP while both phases are low, and a slewtest bench holds the two output plateaus.
     - clkgen bench row clock_select_overlap; slewtest bench, row slew_step
   * - 10
     - FRZ1 released on a rising edge can clip P1 (FRZ2 likewise on a falling edge), and reset dropped a freeze at once.
     - minor
     - Each freeze moves only on the edge that moves the gated clock the same way, and reset drops the selects at once but releases a freeze on its safe edge.
     - testbus bench row bus_phase; logic bench, row logic_bench and row logic_reset
   * - 11
     - A 60 us whole-filter run of about 280 devices takes about 270 s, more than the plan allowed.
     - major
     - 5 us of settling before each fit, a clock generator near 60 devices, faults aimed at short benches, and the CPU time of every bench listed in the README.
     - CI run time, README table
   * - 12
     - The ADC releases VOUT after it samples at the end of P2, so OTA2 holds V2 through P1 with about 0.5 pF of load. Its crossover rises to about 1.7 Gm/pF, and the phase margin falls towards 45 degrees, while a bench that keeps 2 pF on VOUT in both phases still passes.
     - major
     - The network switches a 2 pF hold capacitor C_H onto V2 in P1, and the stability bench adds OTA2 holding in P1 without the ADC capacitor.
     - stability bench, row phase_margin_adc_released
   * - 13
     - The settle bench had no settled value to compare with. A 5 mV tail with a 100 ns time constant is 2.2 mV away at 80 ns but only 0.2 mV from the 90 ns value, so it would pass.
     - major
     - The settle bench freezes the measured P2 for 1.1 us with FRZ2 and takes the final value there, and the time still counts from the start of P2.
     - settle bench, rows settling_time and settle_tail
   * - 14
     - The class-AB drive clips. With OTA2's output held at AG at ss_hot, the output current stops near 231 uA, because X falls to 0.04 V as INN falls and the flipped-follower shunt enters triode. In the settle bench the current falls to 84 uA at the 80 percent point, which gives 44.6 and 39.2 V/us against 60.
     - critical
     - The self-biased output cascodes M5, M6 and M7 are 12 to 16 um, so that M3B and M4B stay saturated at the slew current, the input devices are 10 um in weak inversion, and the mirrors are rebuilt as in 16. At ss_hot the OTA now sources 182 uA at 0.1 V and 337 uA at 0.4 V of input, still rising. X still reaches VSS near 0.4 V as INN falls, since it sits one input Vgs under INN, so the tail nodes cannot stay in saturation over the whole 0.4 V.
     - ota bench, rows ota_drive_up_small, ota_drive_down_small, ota_drive_up_large, ota_drive_down_large, ota_drive_up_rising, ota_drive_down_rising; settle bench, rows slew_rise and slew_fall
   * - 15
     - IBIAS enters two stacked diodes, so the pin sits 133 mV under VDD at ss_hot, and a real PMOS source in the receiver cannot deliver 10 uA there.
     - major
     - IBIAS enters one diode, and VBN is returned through a second mirror and diode. Every bench feeds IBIAS from the drain of a kit pfet_01v8 mirror on VDD. The pin sits 0.94 V or more under VDD at every corner.
     - bias bench, row ibias_headroom
   * - 16
     - The replicas that set VNTRI, VPTRI and VCN do not copy the devices that they bias, both nonlinear mirrors sit deep in triode at ss_hot, and the pull-down mirror sees twice the current of the pull-up mirror, so the slew ratio is 0.69 at ff_hot and 0.64 to 1.31 under mismatch.
     - critical
     - VPTRI and VNTRI come from one finger each of M4A with M4C and of M3A with M3C, at one finger's share of the quiescent current. M3A is sized for twice I0 plus the floor against its replica, so both mirrors reach their edge at the same input, and M3B gives 1.375 for the extra mirror of the pull-down path, lowered from 1.5 to centre the settle ratio under mismatch. VCN comes from one cascode finger over a long lvt device in triode, because the pair drain must follow the tail, which the generator cannot copy without AG. The settle ratio now holds at every corner. The static drive ratio misses at tt (1.53) and ss_cold (1.28) at 0.1 V and at ss_cold at 0.4 V (0.78), and the ratios under mismatch still spread, 0.80 to 1.32 for the settle bench and 0.78 to 2.13 for the static drive (design notes, the repaired class-AB drive).
     - ota bench, rows ota_drive_ratio and ota_drive_ratio_mismatch; settle bench, rows slew_ratio and slew_ratio_mismatch; fault_circuit
   * - 17
     - The start-up bench compares each signal only with its own final value, so a stuck filter passes.
     - major
     - The final levels must lie in absolute windows (V1 and V2 within 50 mV of AG, VBN within 30 mV of its value at the corner, supply current within 20 percent of the supply bench's), and the supply current is averaged over time. The bias ramps through the PMOS mirror. A stuck filter and a wrong supply current are test cases that must fail.
     - startup bench, row startup; measurement tests
   * - 18
     - The dummy phases P1EB and P2EB come one inverter stage before the phases of the switches that they serve, so each dummy turns on while its switch is still on.
     - major
     - Each dummy phase was driven from its own switch's early phase, after it, which the clock-generator bench showed at 0.52 to 0.76 ns of lag at every corner. Run with the dummies in and out, the ripple bench gave 43.4 and 60.3 dB at tt, and the offset -5.7 and +1.8 mV, so the half-size dummies cancel less than they inject with native switches. The dummies and their phases are removed, and one mismatch sample had shown 31.8 dB with them.
     - ripple and offset benches run with the dummies in and out (design notes); ripple bench, rows ripple_rejection and ripple_rejection_mismatch
   * - 19
     - Every bench keeps the 2 pF ADC capacitor on VOUT, so the ADC's reconnection kick on V2 is never simulated.
     - minor
     - The whole-filter fixture models the ADC as a kit transmission gate closed in P2 onto 2 pF reset to AG in P1. With it, OTA2 oscillated in the non-overlap gaps, where neither the ADC nor C_H loaded V2. C_H now joins V2 2 to 3 ns after P2 falls, once the ADC has let go, and stays until P2 rises, through its own local delay in the network, and C_L1 is 4.4 pF. The gain benches sample VOUT 2 ns before the midpoint of P2's fall, while the ADC's switch is still on and before it kicks VOUT. The settle bench keeps the fixed 2 pF.
     - whole-filter benches; stability bench, printed figure pm_gap_deg and row phase_margin_adc_released
   * - 20
     - The testbus bench reads the bus about 10 ns after the switches open, and the OTA header gives 7.5 uA for I0 while the follower source sets 10 uA.
     - minor
     - The bus is read 2 us after its select rises, against the node's value just before the select, with the select fully high and the freeze still on. The header gives I0 as 10 uA.
     - testbus bench, row bus_error; measurement tests
   * - 21
     - The sourced current passes one PMOS nonlinear mirror, while the sunk current passes a linear PMOS mirror of gain 2 and then an NMOS nonlinear mirror of gain 1.375 chosen on the extracted core, so the two slews are different functions of the input. The static drive ratio is 1.53 at tt and 0.1 V of input, and under mismatch the settle ratio spans 0.80 to 1.32 and the static ratio 0.78 to 2.13.
     - critical
     - Both output currents pass one PMOS nonlinear mirror design, M4A with M4C and three copies of M4A on the pull-up side and a device-for-device copy on the pull-down side, both cascoded from VPTRI. Each side recycles the other side's B device, and the pull-down current reaches the output through a unity NMOS mirror of two equal self-cascoded stacks, so the sourced current is 3 N(I_M1A) - I_M1BN and the sunk current 3 N(I_M1AN) - I_M1B. Clamp devices hold both mirror gates above VNTRI less one clamp Vgs, because with INP held a large input pulls the pull-up gate down with X while the pull-down gate stops just over Y. Under mismatch the settle ratio now spans 1.196 to 1.239. The settle bench's falling step reaches the summing node 15 percent weaker than the rising step, through the native summing switch, so the ratio sits near 1.2 (design notes, the slews made symmetric by construction).
     - settle bench, rows slew_ratio and slew_ratio_mismatch; drive bench, rows ota_drive_ratio and ota_drive_ratio_mismatch; the crossings configuration; the sensitivity tables in the design notes
   * - 22
     - The boost is set by the smallest devices in the core: 0.8 by 0.2 um mirror fingers, single-finger replicas for VPTRI and VNTRI, and a pull-down linear mirror of 0.8 by 0.2 um fingers. One finger's threshold mismatch against its mirror moves the edge of saturation.
     - major
     - The mirrors are twelve fingers of 0.8 by 0.25 um with cascodes of twelve 7 um fingers, and the VPTRI replica is six fingers of each at the mirrors' current per finger. A replica error now moves both mirrors alike. The sensitivity table on the adopted circuit shows no device moving the settle ratio by more than 0.016 for one sigma, against 0.25 for the VCN replica's source before.
     - sensitivity tables in the design notes; row slew_ratio_mismatch; layout
   * - 23
     - The slews hold only at the locked corners. At the 16 crossings of the specification's ranges the settle ratio missed at 6, up to 3.16 at ff and -40 C, where the falling slew also fell to 37.2 V/us.
     - critical
     - The settle, ota and drive benches run in CI at all 16 crossings, in a configuration of the project's own with the settle and OTA rows at each. Each crossing that still misses stands on the open list with its figure. The ratio at ff and -40 C fell from 3.16 to about 1.3.
     - the crossings configuration in CI; the ff temperature table in the design notes
   * - 24
     - layout/ota.py places its rows by a sideways search, orders every shared channel by a permutation search and packs tracks, so a resize reroutes the whole core and no one can read a net's route from the source.
     - major
     - Not repaired here. The device table follows the new circuit and the drawn core passes its DRC, LVS and rows. Rewriting the script as hand tables of rows, finger orders, positions and tracks is the next piece of work.
     - the drawn OTA's configuration (DRC, LVS, extraction, ota_loop_margin)
   * - 25
     - The output noise estimate is 229 to 341 uVrms against the stretch row's 150 uVrms, and no table says which devices contribute.
     - minor (stretch row)
     - A table of OTA2's output noise by device, from .noise in its integrating network, is kept in the design notes for the previous and the adopted OTA. The input and follower devices give about half the power in both. The model's estimate at tt rose 2 percent, from 281.4 to 287.7 uVrms, because the floor sources that hold the mirror inputs' pole high add their own noise. The stretch row stays open.
     - model bench, stretch row noise; noise tables in the design notes
   * - 26
     - Supply ripple rejection misses at slow and cold: 39.31 dB at ss_cold and 39.90 dB at ss, 1.7 V, -40 C with the passives low, against 40 dB. The network held the switches' supply-dependent charge down by one size ratio between the AG and summing switches, a balance that holds near tt and not for slow, cold NMOS.
     - critical
     - A table of the ripple with one block at a time on a clean rail chose the repair (design notes, supply rejection by construction). The early phases and their complements now swing to VSW, one native diode's Vgs over AG made in the bias generator, which follows VDD by -29 to -37 dB at 100 kHz, so the early switches' channel charge and gate kick no longer carry the supply. The early switches' turn-off then moved up to the benches' sampling instant at some mismatch draws (28.3 dB at one), so each phase now falls 4.4 to 11 ns behind its early phase. The CI run of 17f7852 gave 42.41 dB at ff_hot, 49.89 at ss_cold, 50.46 at tt and 52.20 at ss_hot, and 49.13 to 51.62 dB under mismatch, and make crossings gave 48.98 to 57.08 dB at the four ss, -40 C crossings. The start-up bench holds VSW's final level.
     - ripple bench, rows ripple_rejection and ripple_rejection_mismatch; ripple at the four ss, -40 C crossings in make crossings; start-up bench
   * - 27
     - Each summing switch is a native NMOS alone, so the falling step's charge reaches the summing node more weakly: VG2 moves 339 mV below AG on the rising step and 286 mV above it on the falling step at ff, 1.7 V, -40 C, and the settle ratio is 1.20 at tt and 1.27 to 1.40 at the four ff, -40 C crossings.
     - major
     - Each summing switch is a transmission gate of the native NMOS and an lvt PMOS in a well on VSW, driven by P1E or P2E and their complements, 1.1 to 1.7 kOhm from 0.3 to 1.5 V at the locked corners. The excursions are now 327 and 299 mV, and with a symmetric behavioural OTA the summing path gives a ratio of 0.98 to 1.02. With the clamp of case 28 the settle ratio is 1.058 to 1.112 at the locked corners and 1.043 to 1.154 at the 16 crossings (CI run of 17f7852).
     - settle bench, rows slew_ratio and slew_ratio_mismatch; the crossings configuration; the excursion table in the design notes
   * - 28
     - At ff and -40 C the clamp level sits 0.1 V under the pull-down floor, so the pull-up mirror delivers more: the static drive ratio at 0.4 V is 1.25 at ff_hot and up to 1.465 at the ff, -40 C crossings. The clamp level came from a long lvt triode device on VSS and the floor from the input device's Vgs under AG.
     - major
     - The bias generator makes YR, a copy of the OTA's tail on AG from one follower finger at the follower's current density, and the clamp's and the pair drains' triode devices stand on it, so the clamp and the floor move together. The clamp devices are 0.25 um long. The drive ratio at 0.4 V is now 1.096 to 1.218 at the four corners and 16 crossings (CI run of 17f7852). Under mismatch one of sixteen values still misses (1.267), as before the repair (four of sixteen), and stays on the open list.
     - drive bench, rows ota_drive_ratio and ota_drive_ratio_mismatch at every corner and crossing
   * - 29
     - The planted model fault judges nothing, because its row, the OTA's own supply rejection, misses without the fault: 59.96 dB at ss_hot and 57.32 dB at ss, 1.7 V, 85 C with the passives low.
     - major
     - VCN, a line referred to VSS, carried 41 percent of the supply ripple, because its source stood near the edge of saturation. On YR its node is stiffer, and the row is at least 63.9 dB at every corner and crossing (CI run of 17f7852). The fault drives VCN to VDD and the faults check caught it at 48.2 dB.
     - ota bench, row ota_supply_rejection at every corner and crossing; faults check, fault_circuit_model
   * - 30
     - A 10 pF pad left at a rail moves the held integrator value, 3.2 and 16.4 mV at ff_hot.
     - major
     - A 10.9 kOhm poly resistor limits the pad's current.
     - buslow and bushigh benches, rows bus_error_pad_low and bus_error_pad_high (design notes)
