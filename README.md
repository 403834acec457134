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

RESULTS_TABLE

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
