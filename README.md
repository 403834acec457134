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

Every figure is from a schematic simulation with junction areas and estimated wire loads, made by the bench named in the row through `signoff sim` at the corners tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives). Rows marked at -40 C and 85 C were run at both temperatures at each corner. The modulator figures come from 292-cycle runs of benches/modulator.sp, whose records were read with the analysis of benches/modulator_post.py. The bench now runs 293 cycles, because the post script needs one more cycle to look for the logic's latency.

| row | limit | tt | ss_cold | ff_hot | bench | status |
|---|---|---|---|---|---|---|
| sndr_typical | at least 55 dB | 64.2 dB | | | modulator | met |
| sndr_corners | at least 55 dB | 64.2 dB | 21.8 dB | 72.9 dB | modulator | missed at ss_cold |
| power | at most 3 mW | 1.68 mW | | | modulator | met |
| int1_swing | at most 0.4 V | 0.795 V | 0.843 V | 0.371 V | modulator | missed |
| ota_gain, -40 C and 85 C | at least 55 dB | 60.0 dB | 57.9 dB | 60.3 dB | ota_dc | met |
| ota_stability, -40 C and 85 C | at least 60 deg | 82.0 deg | 59.9999 deg | 71.0 deg | ota_loop | missed at ss_cold |
| cmfb_stability, -40 C and 85 C | at least 45 deg | 66.9 deg | 70.4 deg | 66.9 deg | ota_loop | met |
| int1_settling, -40 C and 85 C | at most 24 ns | 42.7 ns | 115.3 ns | 27.6 ns | int1_step | missed |
| input_noise, 85 C | at most 60 uVrms | 92.7 uVrms | 87.6 uVrms | 126.4 uVrms | noise | missed |
| bias_startup, -40 C and 85 C | at most 5 us | 0 us | 0 us | 0 us | bias_startup | met |
| flash_offset (stretch), 30 samples | sigma at most 8 mV | 6.0 mV | | | flash_offset | met |

Each figure is the worst over the temperatures that the row names. The whole modulator converts at the typical corner with every analog block on transistors and the cancellation logic co-simulated in Icarus through d_cosim. At ss_cold it does not: the first integrator takes steps far off their expected size, and its settling after a full-scale step reads 115 ns at ss_cold, -40 C (int1_settling). The behavioural model, the calibration logic, the OpenROAD flow and the layout are not built yet. Every open row stands in signoff/pending with its figure and reason.

## Running it

You need the tools of the chip machine image: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, Icarus Verilog, Python 3 and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the run ends with `SIGNOFF OPEN`.

Set up and run the whole modulator on transistors at the typical corner. It prints the in-band SNDR (sndr_db), the first integrator's peak swing, the power and the run's CPU time, and takes about 45 minutes:

    make setup modulator

Run the tests of the logic, the model equations and the measurement scripts:

    make test

`bash .ci/run` installs what it needs, builds the logic, runs the tests, then runs `signoff run signoff/lemcas.toml` over every corner and prints signoff/pending. It takes about an hour on eight cores, most of it the three modulator runs.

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
