# LEMCAS

LEMCAS is a fully differential switched-capacitor delta-sigma modulator for the receive path of an xDSL analog front end, on IHP SG13G2 with sg13_lv devices. It is a 2-1 cascade: a second-order stage with a 1-bit StrongARM quantizer passes its quantization error to a first-order stage with a 3-bit flash quantizer, and cancellation logic combines the two streams so that the first-stage error cancels and the second-stage error is shaped to third order. It runs from a 16 MHz clock over a 500 kHz band (oversampling ratio 16). A start-up calibration will trim one coefficient of the cancellation filter to the integrators actually built, and the modulator already carries the threshold dither that the calibration needs.

```
 clk --> clockgen --> p1 p1d p2 p2d (and complements), strobe
                                                      +--> latch ------------------ y1 ---+
 inp,inn --> int1 --v1--> int2 --v2-------------------+      ^ dither (taps 8/6)          |
 (50 ohm)    ^ y1          ^ y1                       +--> int3 --v3--> flash -- t[6:0] --+
             | cal_en      |                               ^ y1, t[6:0]  ladder taps      |
 refp,refn --+-------------+-- bias --> ib1..3, vcmi, vcm (pin)                           v
                                      logic: lemcas_cancel --> y[17:0]   (nominal code 0)
```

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

## Running it

You need the tools of the chip machine image: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, Icarus Verilog, Python 3 and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the run ends with `SIGNOFF OPEN`.

Set up and run the whole modulator on transistors at the typical corner. It prints the in-band SNDR (sndr_db), the first integrator's peak swing, the power and the run's CPU time, and takes about an hour:

    make setup modulator

Run the tests of the logic, the model equations and the measurement scripts:

    make test

`bash .ci/run` installs what it needs, builds the logic, runs the tests, then runs `signoff run signoff/lemcas.toml` over every corner and prints signoff/pending. It takes about 65 minutes on eight cores, most of it the three modulator runs.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice decks and their post scripts |
| rtl/ | lemcas_cancel, the cancellation logic in SystemVerilog |
| lemcas/ | Python measurement code and the ideal difference-equation model |
| tests/ | pytest tests and the planted fault patches |
| signoff/ | lemcas.toml, the copied limits and the list of open items |
| doc/ | datasheet, design review, timing and the design failure notes |
