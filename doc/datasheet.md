# Auctra datasheet

Auctra is a second-order switched-capacitor lowpass for the baseband of a low-power receiver on SKY130. It has a 250 kHz Butterworth corner at a 5 MHz clock and unity gain in its passband, and it drives the 2 pF sampling capacitor of an ADC that samples VOUT at the falling edge of P2. It runs from the DSP's 1.8 V rail. Two integrators with the same class-AB OTA make the loop, every capacitor is built from 0.1 pF MIM units (5 : 23 : 9), and a test mode puts either integrator on a 10 pF test bus or steps the input full scale for a slew test.

## Pins

| Pin | Type | Function |
|---|---|---|
| VIN | analog input | Signal input around AG, 0.6 Vpp full scale, sampled in P2 |
| VOUT | analog output | Filter output, valid for the ADC at the falling edge of P2 |
| TBUS | analog output | Test bus to a 10 pF pad, V1 or V2 through 11 to 18 kOhm in the bus modes, open otherwise |
| AG | analog input | Analog ground, 0.9 V; the chip sends about 10 uA into it |
| CLK | digital input | 5 MHz clock, which must never stop |
| IBIAS | current input | 10 uA into the pin from a PMOS source on VDD |
| TEST1, TEST0 | digital inputs | Test-mode code, synchronised to CLK |
| RST_N | digital input | Active-low reset of the test-mode controller |
| VDD, VSS | supply | 1.8 V rail and ground |

## Operating conditions

| Parameter | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| VDD | 1.7 | 1.8 | 1.9 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency, 50 percent duty, 2 ns edges | | 5 | | MHz |
| IBIAS, into the pin | | 10 | | uA |
| IBIAS pin below VDD, headroom for your source | 0.4 | | | V |
| AG, from at most 100 Ohm, sinking the chip's 10 uA | | 0.9 | | V |
| VIN, from at most 1 kOhm | AG - 0.3 | | AG + 0.3 | V |
| Load on VOUT, sampled in P2 and reset to AG in P1 through a switch of at most 0.8 kOhm from 0.4 to 1.4 V | | 2 | | pF |
| Load on TBUS | | 10 | | pF |

The figures below were simulated at four corners: tt (1.8 V, 27 C), ss_hot (slow devices, 1.7 V, 85 C, capacitors high), ss_cold (slow, 1.7 V, -40 C, capacitors high) and ff_hot (fast, 1.9 V, 85 C, capacitors low), and with eight mismatch samples at tt where a row asks for them.

## Electrical characteristics

Every figure comes from the CI run of commit 43a182f (`make check`). Minimum and maximum are over the four corners, typical is tt. "Extracted" means the whole filter with both OTAs simulated from the Magic extraction of the drawn core, and the other blocks as schematics with junction areas and estimated wire loads. "Model" means the filter model at the same corner, fed by its own block simulations of the extracted OTA.

| Parameter | Condition | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| Passband gain | 20 kHz, 0.3 Vpp | -0.154 | -0.083 | 0.001 | dB | extracted |
| Gain at the corner | 250 kHz, 0.3 Vpp | -3.147 | -3.093 | -3.003 | dB | extracted |
| Gain in the stopband | 500 kHz, 0.6 Vpp | -12.336 | -12.336 | -12.258 | dB | extracted |
| Settling of integrator 2 | 0.6 V step into 1 mV, 2 pF, of a 90 ns phase | 19.1 | 27.4 | 31.0 | ns | extracted, settle bench |
| Rising slew of integrator 2 | same | 81.5 | 167.7 | 263.1 | V/us | extracted, settle bench |
| Falling slew of integrator 2 | same | 73.5 | 150.8 | 247.8 | V/us | extracted, settle bench |
| Rising over falling slew | same | 1.058 | 1.112 | 1.112 |  | extracted, settle bench |
| Same, eight mismatch samples at tt | same | 1.078 |  | 1.140 |  | extracted |
| Supply ripple rejection | 50 mVpp at 100 kHz on VDD | 42.4 | 50.2 | 51.9 | dB | extracted |
| Same, eight mismatch samples at tt | same | 49.1 |  | 51.6 | dB | extracted |
| Supply current | clock running, 1.8 V, 27 C |  | 204.6 |  | uA | extracted |
| Test-bus error | 2 us after the freeze, 10 pF, against the node, 250 kHz input | 0.001 | 0.021 | 0.038 | mV | extracted |
| Test-bus error, pad from VSS | same, integrator 1, VIN at AG + 0.3 V | 0.002 | 0.002 | 0.052 | mV | extracted |
| Test-bus error, pad from VDD | same, integrator 2, VIN at AG - 0.3 V | 0.005 | 0.005 | 0.195 | mV | extracted |
| Start-up time | after a 10 us supply ramp | 0.00 | 0.00 | 1.42 | us | extracted |
| Phase margin, each OTA in each phase |  | 63.7 | 69.3 |  | deg | extracted |
| THD | 0.6 Vpp at 50 kHz, harmonics 2 to 5 |  | -62.5 | -59.4 | dB | extracted |
| Output offset, untrimmed | VIN at AG | 7.93 | 10.24 | 14.53 | mV | extracted |
| Output offset spread | eight mismatch samples at tt |  | 7.49 |  | mV sigma | extracted |
| Slew test output step | VIN at AG + 0.3 V, TEST 11 | 0.5948 | 0.5953 | 0.5972 | V | extracted, slewtest bench |
| Output noise, an estimate | 0 to 2.5 MHz | 227 | 286 | 347 | uVrms | model |
| Model against transistors, gain at 250 kHz |  | 0.002 | 0.017 | 0.071 | dB | model and extracted |
| IBIAS pin below VDD | 10 uA | 0.935 | 1.082 | 1.222 | V | schematic, bias bench |
| Clock non-overlap gap |  | 6.43 | 8.75 | 14.52 | ns | schematic, clkgen bench |
| Early phases ahead of their phases |  | 4.74 | 6.59 | 10.93 | ns | schematic, clkgen bench |

The output noise estimate misses the stretch row's 150 uVrms, and the OTA's own static drive ratio under mismatch misses its 0.8 to 1.25 at one of sixteen values. Both stand on the open list, signoff/pending, with their attempts in the design notes. The settle bench's stimulus branch lowers the feedback factor from 0.68 to 0.53, so its settling and slew figures are conservative for the filter.

## Test modes

| TEST1, TEST0 | Mode | What changes |
|---|---|---|
| 00 | normal | nothing |
| 01 | integrator 1 on the bus | the clock is frozen in P2, then V1 is joined to TBUS |
| 10 | integrator 2 on the bus | the clock is frozen in P1, then V2 is joined to TBUS |
| 11 | slew test | the input branch's phases swap every 32 CLK cycles, so the filter sees a 0.6 V step at fclk/64 with VIN held at AG + 0.3 V |

The controller samples TEST1 and TEST0 on two flip-flops each and accepts a code once two successive samples agree, so a skew between the pins never shows as a third code. A bus mode freezes the clock on the edge that moves the gated clock the same way as CLK, joins its node to TBUS one CLK cycle later, and on the way out drops the select one cycle before it releases the clock. A change from one test code to another passes through normal mode. Note that from 10 to 01 the release of P1 and the freeze in P2 fall on the same CLK edge, so normal mode lasts no full cycle there. RST_N drops both selects and STEP at once and releases a freeze on its own safe edge.

In a bus mode, read TBUS 2 us after the freeze. The pad may start anywhere from VSS to VDD. TBUS reaches its node through the mux's transmission gate and a 10.9 kOhm poly resistor, 11 to 18 kOhm in all, which the bus's settling time constants with the 10 pF pad give (112 ns at ff_hot, 139 ns at tt and 179 ns at ss_hot, dev runs of the buslow bench on commit 43a182f). Read it with an input of at least 100 MOhm, which then moves the reading by at most 0.25 mV. For the slew test, hold VIN at AG + 0.3 V, set TEST to 11 after the filter has settled, and read the two plateaus at the end of each 6.4 us level.

## Layout

The OTA core is drawn (layout/ota.py) and its Magic extraction is what every bench simulates. Its six input devices are split into fingers in a common-centroid row with dummies at both ends, and each mirror's devices are interdigitated. The bias generator, clock generator, switch network and test-bus mux are not drawn yet and are simulated as schematics with junction areas and estimated wire loads. The controller is routed by the kit's OpenROAD flow on sky130hd (flow/run.sh).

| Part | Figure | Run |
|---|---|---|
| OTA core, DRC (KLayout and Magic) and LVS | no errors, match | CI, 43a182f |
| OTA core area | 1955 um2 | CI, 43a182f |
| OTA open-loop gain, extracted | 60.68 dB at ss_hot, 64.47 dB at ss_cold | CI, 43a182f |
| Controller, routed on sky130hd | 1353 um2 of cells and taps, 40 percent of the core | CI, 43a182f |
| Controller, worst setup and hold slack at the slow and fast corners with a 5% derate | 57.53 ns and 0.21 ns | CI, 43a182f |
| Controller, routing, antenna and DRC violations | 0 | CI, 43a182f |

![Drawn OTA core](ota_layout.png)

## Curves

Each plot is made by `make datasheet` (scripts/datasheet.py) from `signoff sim` runs of the model at every corner and of the settle bench at ss_hot and ff_hot, and from the figures of a signoff run. Its caption names the commit.

![Magnitude response](datasheet_response.png)

The magnitude response of the model at each corner, with the transistor filter's gain at 20, 250 and 500 kHz as points. The model's corners lie close together at 250 kHz, so the lines overlap, and the transistor points there spread by 0.14 dB.

![Settle steps](datasheet_settle.png)

Integrator 2 settling a 0.6 V step up and down in one P2, with its switches and the fixed 2 pF load, at ss_hot and ff_hot. The settle bench's stimulus branch lowers the feedback factor from 0.68 to 0.53, so these steps are slower than the filter's own.

![Output noise](datasheet_noise.png)

The output noise density of the model at each corner, an estimate from kT/C and the OTAs' .noise sampled and folded, since ngspice has no periodic noise analysis and its devices are silent in transient.

![Supply rejection](datasheet_supply.png)

The supply rejection of the model, with both OTAs and the early switches' channel charge (solid) and with the OTAs alone (dashed), against the ripple bench's transistor figure at 100 kHz (points). The switch term, scaled by VSW's supply gain, is small and partly cancels the OTAs' term, so the solid lines lie about 2 dB above the dashed ones. The transistor points lie 12 to 27 dB below the model, because the transistors keep a supply path that the model does not hold, for example the clock edges' timing, which moves with VDD.
