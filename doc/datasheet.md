# Auctra datasheet

Auctra is a second-order switched-capacitor lowpass for the baseband of a low-power receiver on SKY130. It has a 250 kHz Butterworth corner at a 5 MHz clock and unity gain in its passband, and it drives the 2 pF sampling capacitor of an ADC that samples VOUT at the falling edge of P2. It runs from the DSP's 1.8 V rail. Two integrators with the same class-AB OTA make the loop, every capacitor is built from 0.1 pF MIM units (5 : 23 : 9), and a test mode puts either integrator on a 10 pF test bus or steps the input full scale for a slew test.

## Pins

| Pin | Type | Function |
|---|---|---|
| VIN | analog input | Signal input around AG, 0.6 Vpp full scale, sampled in P2 |
| VOUT | analog output | Filter output, valid for the ADC at the falling edge of P2 |
| TBUS | analog output | Test bus to a 10 pF pad, V1 or V2 in the bus modes, open otherwise |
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
| Load on VOUT, sampled in P2 and reset to AG in P1 | | 2 | | pF |
| Load on TBUS | | 10 | | pF |

The figures below were simulated at four corners: tt (1.8 V, 27 C), ss_hot (slow devices, 1.7 V, 85 C, capacitors high), ss_cold (slow, 1.7 V, -40 C, capacitors high) and ff_hot (fast, 1.9 V, 85 C, capacitors low), and with eight mismatch samples at tt where a row asks for them.

## Electrical characteristics

Every figure comes from the CI run of commit 4716583 (`make check`). Minimum and maximum are over the four corners, typical is tt. "Extracted" means the whole filter with both OTAs simulated from the Magic extraction of the drawn core, and the other blocks as schematics with junction areas and estimated wire loads. "Model" means the filter model at the same corner, fed by its own block simulations of the extracted OTA.

| Parameter | Condition | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| Passband gain | 20 kHz, 0.3 Vpp | -0.153 | -0.093 | -0.006 | dB | extracted |
| Gain at the corner | 250 kHz, 0.3 Vpp | -3.167 | -3.115 | -3.042 | dB | extracted |
| Gain in the stopband | 500 kHz, 0.6 Vpp | -12.437 | -12.382 | -12.347 | dB | extracted |
| Settling of integrator 2 | 0.6 V step into 1 mV, 2 pF, of a 90 ns phase | 17.8 | 22.3 | 32.9 | ns | extracted, settle bench |
| Rising slew of integrator 2 | same | 67.4 | 114.3 | 169.4 | V/us | extracted, settle bench |
| Falling slew of integrator 2 | same | 78.4 | 122.9 | 166.2 | V/us | extracted, settle bench |
| Rising over falling slew | same | 0.860 | 0.930 | 1.019 | | extracted, settle bench |
| Same, eight mismatch samples at tt | same | 0.799 | | 1.319 | | extracted, misses 0.8 to 1.25 |
| Supply ripple rejection | 50 mVpp at 100 kHz on VDD | 43.9 | 58.9 | 61.4 | dB | extracted |
| Same, eight mismatch samples at tt | same | 54.3 | | 64.6 | dB | extracted |
| Supply current | clock running, 1.8 V, 27 C | | 226.7 | | uA | extracted |
| Test-bus error | 2 us after the freeze, 10 pF, against the node | 0.003 | | 0.075 | mV | extracted |
| Start-up time | after a 10 us supply ramp | 0 | 0 | 1.81 | us | extracted |
| Phase margin, each OTA in each phase | | 67.4 | 71.1 | | deg | extracted |
| THD | 0.6 Vpp at 50 kHz, harmonics 2 to 5 | | -63.0 | -59.3 | dB | extracted |
| Output offset, untrimmed | VIN at AG | 8.97 | 16.27 | 19.52 | mV | extracted |
| Output offset spread | eight mismatch samples at tt | | 9.82 | | mV sigma | extracted |
| Slew test output step | VIN at AG + 0.3 V, TEST 11 | 0.5970 | 0.5975 | 0.5982 | V | extracted, slewtest bench |
| Slew test step rate, 20 to 80 percent | same | | 0.376 | | V/us | extracted, slewtest bench, dev runs |
| Output noise, an estimate | 0 to 2.5 MHz | 229 | 281 | 341 | uVrms | model |
| Model against transistors, gain at 250 kHz | | 0.021 | 0.045 | 0.092 | dB | model and extracted |
| Gain spread from capacitor mismatch | 250 kHz, sigma | | 0.005 | | dB | model |
| IBIAS pin below VDD | 10 uA | 0.935 | 1.082 | 1.222 | V | schematic, bias bench |
| Clock non-overlap gap | | 7.04 | 8.84 | 13.26 | ns | schematic, clkgen bench |

The slew ratio under mismatch and the output noise estimate miss the specification (0.8 to 1.25, and 150 uVrms for the stretch row), and both stand on the open list, signoff/pending, with their attempts in the design notes. The settle bench's stimulus branch lowers the feedback factor from 0.68 to 0.53, so its settling and slew figures are conservative for the filter. The step rate of the slew test comes from the slewtest bench's dev runs (`signoff sim signoff/auctra.toml slewtest --corner C`), because CI prints it without a row.

## Test modes

| TEST1, TEST0 | Mode | What changes |
|---|---|---|
| 00 | normal | nothing |
| 01 | integrator 1 on the bus | the clock is frozen in P2, then V1 is joined to TBUS |
| 10 | integrator 2 on the bus | the clock is frozen in P1, then V2 is joined to TBUS |
| 11 | slew test | the input branch's phases swap every 32 CLK cycles, so the filter sees a 0.6 V step at fclk/64 with VIN held at AG + 0.3 V |

The controller samples TEST1 and TEST0 on two flip-flops each and accepts a code once two successive samples agree, so a skew between the pins never shows as a third code. A bus mode freezes the clock on the edge that moves the gated clock the same way as CLK, joins its node to TBUS one CLK cycle later, and on the way out drops the select one cycle before it releases the clock. A change from one test code to another passes through normal mode. Note that from 10 to 01 the release of P1 and the freeze in P2 fall on the same CLK edge, so normal mode lasts no full cycle there. RST_N drops both selects and STEP at once and releases a freeze on its own safe edge.

In a bus mode, read TBUS 2 us after the freeze. For the slew test, hold VIN at AG + 0.3 V, set TEST to 11 after the filter has settled, and read the two plateaus at the end of each 6.4 us level.

## Layout

The OTA core is drawn (layout/ota.py) and its Magic extraction is what every bench simulates. Its six input devices are split into fingers in a common-centroid row with dummies at both ends, and each mirror's devices are interdigitated. The bias generator, clock generator, switch network and test-bus mux are not drawn yet and are simulated as schematics with junction areas and estimated wire loads. The controller is routed by the kit's OpenROAD flow on sky130hd (flow/run.sh).

| Part | Figure | Run |
|---|---|---|
| OTA core, DRC (KLayout and Magic) and LVS | no errors, match | CI, 4716583 |
| OTA core area | 1895 um2 (27.25 by 69.54 um) | CI, 4716583 |
| OTA open-loop gain, extracted | 60.28 dB at ss_hot, 66.91 dB at ss_cold | CI, 4716583 |
| Controller, routed on sky130hd | 1353 um2 of cells and taps, 40 percent of the core | CI, 4716583 |
| Controller, worst setup and hold slack at the slow and fast corners with a 5% derate | 57.53 ns and 0.21 ns | CI, 4716583 |
| Controller, routing, antenna and DRC violations | 0 | CI, 4716583 |

![Drawn OTA core](ota_layout.png)

## Curves

Each plot is made by `make datasheet` (scripts/datasheet.py) from `signoff sim` runs of the model at every corner and of the settle bench at ss_hot and ff_hot, and from the figures of a signoff run. Its caption names the commit.

![Magnitude response](datasheet_response.png)

The magnitude response of the model at each corner, with the transistor filter's gain at 20, 250 and 500 kHz as points. The model's corners lie within 0.03 dB of each other at 250 kHz, so the lines overlap, and the transistor points there spread by 0.13 dB.

![Settle steps](datasheet_settle.png)

Integrator 2 settling a 0.6 V step up and down in one P2, with its switches and the fixed 2 pF load, at ss_hot and ff_hot. The settle bench's stimulus branch lowers the feedback factor from 0.68 to 0.53, so these steps are slower than the filter's own.

![Output noise](datasheet_noise.png)

The output noise density of the model at each corner, an estimate from kT/C and the OTAs' .noise sampled and folded, since ngspice has no periodic noise analysis and its devices are silent in transient.

![Supply rejection](datasheet_supply.png)

The supply rejection of the model, with both OTAs and the early switches' channel charge (solid) and with the OTAs alone (dashed), against the ripple bench's transistor figure at 100 kHz (points). The switch term assumes half of each channel's charge on each side, so the solid lines are a bound below the circuit, which cancels much of that charge with its 2 : 1 switch sizes.
