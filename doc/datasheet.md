# LEMCAS datasheet

LEMCAS converts a differential input of 0.8 V peak-to-peak full scale into a 1-bit first-stage stream y1 and a 3-bit second-stage thermometer code t[6:0], clocked at 16 MHz. The cancellation logic lemcas_cancel combines them into an 18-bit output whose first-stage quantization error cancels and whose second-stage error is shaped to third order over the 500 kHz band. The first integrator is drawn and every bench that holds it simulates its extraction. The other blocks are schematics with junction areas and estimated wire loads. Every figure below names the run that made it.

## Operation

The two stages share one two-phase clock. Every integrator samples in p1 and integrates in p2, and p1 starts after the falling edge of clk. int1 samples its input, and int2 samples v1, through bootstrapped NMOS switches whose gate follows the signal plus the supply, so their resistance does not rise near vdd/2 at the slow corner. Both quantizers strobe in the gap after p2d falls and before p1 rises, and their set-reset latches hold y1 and t through the next p2, where they drive the DAC switches. The logic registers y1 and t on the rising edge of clk, half a period after the strobe.

| integrator | branches | capacitors, each side |
|---|---|---|
| int1 | input and y1 DAC on one capacitor, g1 = 1/4 | Cs1 = 3.2 pF as 4 units of 0.8 pF, Cf1 = 12.8 pF as 16 units, 1.2 pF output load |
| int2 | v1, g2 = 1; y1 DAC, g2' = 1/2 | Cs2 = Cf2 = 1.2 pF, 0.6 pF DAC, 1.5 pF output load |
| int3 | v2 then y1 DAC, g3' = 1/2; v2 then 7-unit thermometer DAC, g3'' = 1/2 | 350 fF, 7 units of 50 fF, Cf3 = 700 fF |

All integrator outputs, the input, the reference and the flash ladder sit at one common mode, vcm = vdd/2. The OTA inputs sit at vcmi, a quarter of the supply. The output is

    Y = z^-1 Y1 + N(z) (z^-1 Y1 + 2 Y2),  N(z) = (1 - z^-1)(1 - (1 - c) z^-1),  c = code/1024

with Y1 = ±1, Y2 = (2k - 7)/7 for a thermometer count k, and the nominal code 0.

## Ports of lemcas_modulator

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | input | signal, centred on vdd/2, 0.8 V peak-to-peak differential full scale |
| refp, refn | input | reference, vdd/2 + 0.2 V and vdd/2 - 0.2 V |
| vcm | output | vdd/2 from the bias block, the common mode for the input and reference |
| clk | input | 16 MHz clock, 50 % duty |
| cal_en | input | high: int1 shorts its sampling capacitors to vcm and the stage-1 threshold follows dither |
| dither | input | with cal_en high, the stage-1 threshold is taps 8/6 when high and 6/8 when low |
| y1 | output | first-stage bit |
| t6 to t0 | output | second-stage thermometer code, t0 the lowest threshold |

## Logic lemcas_cancel

| port | direction | function |
|---|---|---|
| clk, rst_n | input | clock, active-low reset |
| y1, t[6:0] | input | registered on the rising edge of clk |
| code[5:0] | input | cancellation coefficient, 0 for the nominal filter |
| count[2:0] | output | number of ones of t |
| y[17:0] | output | Y in two's complement, 1 LSB = 1/7168 of the reference, one clock after the registered inputs |

y needs 18 bits because the worst case of the formula is 93184 LSB.

## Blocks

| cell | content | current at tt |
|---|---|---|
| lemcas_bias | constant-gm core on an rsil resistor, flat within 4 % over temperature, with a start-up branch; vcmi and vcm from rppd dividers with MIM decoupling | 0.06 mA |
| lemcas_ota | PMOS-input folded cascode, each NMOS cascode regulated by an NMOS-pair booster against a fold-node reference, 1 um PMOS loads, sinks at 1.28 times the tail, vbcm from a replica | 0.90 mA (int1), 0.48 mA (int2), 0.20 mA (int3) |
| lemcas_cmfb | switched-capacitor CMFB, 0.1 pF sense and bias capacitors | none |
| lemcas_bootsw | bootstrapped NMOS switch with a 0.5 pF boost capacitor, its gate rising over about 2 ns | clock charge only |
| lemcas_tg | CMOS transmission gate, sizes and multiplicity by instance, PMOS fingers of 8 um at most | none |
| lemcas_latch | four-input StrongARM with an rppd and MIM filter on each input and a NOR latch | about 4 uA |
| lemcas_flash | 14-segment rppd ladder and seven latches | 20 uA of reference current |
| lemcas_clockgen | two cross-held NOR gates, long-channel gap and delay inverters, 6u/12u drivers | 93 uA into the check bench's 0.5 pF lines (clockgen_check, schematic, tt) |

The amplifier currents come from the ota_bias bench (schematic, tt, 27 C), the others from the first cut's block benches. doc/ota.md describes the amplifier and doc/layout.md the drawn first integrator.

## Results

The figures come from the same run as the README's: a clean-clone `bash .ci/run` of commit c1c2f4d, with the drawn int1 extracted in every bench that holds it (its fingers merged into kit devices with m in the models configuration, Magic's netlist as it comes in the analog configuration). Noise is an estimate from .noise plus kT/C, because ngspice's devices are silent in transient and it has no periodic noise analysis, so the transistor SNDR holds quantization and circuit errors only.

| row | limit | tt | ss_cold | ff_hot | netlist | bench | status |
|---|---|---|---|---|---|---|---|
| sndr_typical | at least 55 dB | 67.8 dB | | | int1 extracted | modulator | met |
| sndr_corners | at least 55 dB | 67.8 dB | 63.1 dB | 71.7 dB | int1 extracted | modulator | met |
| power | at most 3 mW | 2.08 mW | | | int1 extracted | modulator | met |
| int1_swing | at most 0.4 V | 0.302 V | 0.293 V | 0.278 V | int1 extracted | modulator | met |
| int1_settling, -40 C and 85 C | at most 24 ns | 28.8 ns | 42.0 ns | 20.6 ns | int1 extracted, merged | int1_step | missed at tt and ss_cold |
| int1_settling (analog configuration) | at most 24 ns | 28.8 ns | 43.0 ns | 20.6 ns | Magic's extraction | int1_step | missed at tt and ss_cold |
| ota_gain, -40 C and 85 C | at least 55 dB | 58.2 dB | 56.4 dB | 59.5 dB | schematic | ota_dc | met |
| ota_stability, -40 C and 85 C | at least 60 deg | 73.1 deg | 74.8 deg | 71.0 deg | int1 extracted | ota_loop | met |
| cmfb_stability, -40 C and 85 C | at least 45 deg | 76.0 deg | 71.2 deg | 78.5 deg | int1 extracted | ota_loop | met |
| input_noise, 85 C | at most 60 uVrms | 54.3 uVrms | 54.2 uVrms | 55.5 uVrms | int1 extracted | noise | met |
| bias_startup, -40 C and 85 C | at most 5 us | 0 us | 0 us | 0 us | schematic | bias_startup | met |
| flash_offset (stretch), 30 samples | sigma at most 8 mV | 6.0 mV | | | schematic | flash_offset | met |
| model_sndr, cal_gain, logic and flow rows | | | | | | | not built |


## Noise by contributor

Input-referred in-band noise at ff_hot, 85 C, from the noise bench on the extracted int1 (clean-clone CI run of commit c1c2f4d; the run of commit 9b9bf2b on Magic's extraction read the same to 0.1 uVrms).

| contributor | uVrms |
|---|---|
| int1 kT/C | 19.7 |
| int1 amplifier, white | 37.6 |
| int1 amplifier, flicker | 17.6 |
| int2 kT/C | 17.8 |
| int2 amplifier, white | 24.8 |
| int2 amplifier, flicker | 5.4 |
| total | 55.5 |

With the noise at tt (54.3 uVrms) added in power to the transistor run's in-band error, the SNDR at tt would read about 65.0 dB (67.8 dB from the transistor run), an estimate and not a simulation.

## Known shortfalls

- int1 settles in 28.8 ns at tt, 85 C and 42.0 to 43.0 ns at ss_cold, against 24 ns (extracted). A full-scale step kicks the summing nodes by 0.28 V, the outputs first run 0.2 V the wrong way, and the amplifier slews for about 0.4 V within its 0.95 mA.
- The amplifier's white-noise factor is 8.4 to 9.7, against the plan's 3 to 4, so the noise meets the specification's 60 uVrms but not the plan's 50 uVrms.
- At the crossings of 1.08 V and 85 C with bcs passives the amplifier's gain falls to 54.0 to 54.3 dB, and the bootstrapped switches' helper devices see more than the supply at the cold crossings (doc/crossings.md).

Every shortfall stands in signoff/pending with its figure.
