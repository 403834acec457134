# LEMCAS datasheet

LEMCAS converts a differential input of 0.8 V peak-to-peak full scale into a 1-bit first-stage stream y1 and a 3-bit second-stage thermometer code t[6:0], clocked at 16 MHz. The cancellation logic lemcas_cancel combines them into an 18-bit output whose first-stage quantization error cancels and whose second-stage error is shaped to third order over the 500 kHz band. Every figure below is from a schematic simulation with estimated wire loads, named with the run that made it. Nothing is drawn or extracted yet.

## Operation

The two stages share one two-phase clock. Every integrator samples in p1 and integrates in p2, and p1 starts after the falling edge of clk. Both quantizers strobe in the gap after p2d falls and before p1 rises, and their set-reset latches hold y1 and t through the next p2, where they drive the DAC switches. The logic registers y1 and t on the rising edge of clk, half a period after the strobe.

| integrator | branches | capacitors, each side |
|---|---|---|
| int1 | input and y1 DAC on one capacitor, g1 = 1/4 | Cs1 = 1.6 pF as 4 units of 0.4 pF, Cf1 = 6.4 pF as 16 units |
| int2 | v1, g2 = 1; y1 DAC, g2' = 1/2 | Cs2 = Cf2 = 0.8 pF, 0.4 pF DAC |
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

| cell | content | current at tt, block benches (OTA before its booster change) |
|---|---|---|
| lemcas_bias | constant-gm core with an rppd resistor and a start-up branch; vcmi and vcm from rppd dividers with MIM decoupling | 59 uA |
| lemcas_ota | PMOS-input folded cascode with regulated NMOS cascodes, cmc on the folding sinks, vbcm from a replica | 0.57 mA (int1), about 0.35 mA (int2, int3) |
| lemcas_cmfb | switched-capacitor CMFB, 0.1 pF sense and bias capacitors | none |
| lemcas_tg | CMOS transmission gate, sizes by instance | none |
| lemcas_latch | four-input StrongARM with an rppd and MIM filter on each input and a NOR latch | about 4 uA |
| lemcas_flash | 14-segment rppd ladder, 1.41 kohm a segment, and seven latches | 20 uA of reference current |
| lemcas_clockgen | two cross-held NOR gates, long-channel gap and delay inverters, 4u/8u drivers | 90 uA |

## Results

Every figure is from a schematic simulation with junction areas and estimated wire loads, made by the CI's `signoff run signoff/lemcas.toml` in a clean clone, at the corners tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives). Rows marked at -40 C and 85 C were run at both temperatures at each corner, and each figure is the worst of the two.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| sndr_typical | at least 55 dB | 70.4 dB | | | modulator | met |
| sndr_corners | at least 55 dB | 70.4 dB | 39.1 dB | 68.5 dB | modulator | missed at ss_cold |
| power | at most 3 mW | 1.70 mW | | | modulator | met |
| int1_swing | at most 0.4 V | 0.319 V | 0.324 V | 0.305 V | modulator | met |
| ota_gain, -40 C and 85 C | at least 55 dB | 54.6 dB | 54.5 dB | 51.4 dB | ota_dc | missed at 85 C |
| ota_stability, -40 C and 85 C | at least 60 deg | 62.0 deg | 52.8 deg | 45.6 deg | ota_loop | missed at -40 C |
| cmfb_stability, -40 C and 85 C | at least 45 deg | 55.4 deg | 62.1 deg | 51.9 deg | ota_loop | met |
| int1_settling, -40 C and 85 C | at most 24 ns | 16.9 ns | 24.8 ns | 13.7 ns | int1_step | missed at ss_cold |
| input_noise, 85 C | at most 60 uVrms | 91.1 uVrms | 85.9 uVrms | 123.9 uVrms | noise | missed |
| bias_startup, -40 C and 85 C | at most 5 us | 0 us | 0 us | 0 us | bias_startup | met |
| flash_offset (stretch), 30 samples | sigma at most 8 mV | 6.0 mV | | | flash_offset | met |

The whole modulator converts at the typical corner with every analog block on transistors and the cancellation logic co-simulated in Icarus through d_cosim; the post script checks the co-simulated output bit for bit against a reference of the formula. The same runs put the integrators' output common mode within 6 mV of vcm at every corner, and took about 3440 s of CPU each. At ss_cold the modulator reads 39.1 dB, and the cause is not found yet. The behavioural model, the calibration logic, the OpenROAD flow and the layout are not built yet. Every open row stands in signoff/pending with its figure and reason.

## Known shortfalls

- The OTA's gain falls to 51.4 dB at ff_hot, 85 C, after its cascode boosters were changed for faster settling. int1 settles in 24.8 ns at ss_cold, -40 C, just over the 24 ns limit.
- int1's loop in its sampling phase, where the feedback factor is near 1 and the load is light, has 45.6 degrees at ff_hot, -40 C.
- The modulator reads 39.1 dB at ss_cold, and the cause is not found yet.
- The in-band noise estimate is 85.9 to 123.9 uVrms against 60 uVrms. int1's white OTA and switch noise gives about 61 uVrms and int2's OTA noise 37 to 90 uVrms.
- The whole-modulator run takes about 11.7 s of CPU a cycle, against the plan's 2 s.

Every shortfall stands in signoff/pending with its figure.
