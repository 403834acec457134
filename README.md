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

Every figure below comes from a clean-clone `bash .ci/run` of commit c1c2f4d, which ran `signoff run` on both configurations. CI's models configuration, signoff/lemcas.toml, simulates the drawn int1 from its extraction in every bench that holds it (int1_step, ota_loop, noise and the modulator): Magic's flat netlist with the parallel fingers of each transistor merged into one kit device (`make extract`, doc/run_time.md). Its analog configuration, signoff/lemcas_int1.toml, judges int1_settling on Magic's extraction as it comes. The other blocks are schematics with junction areas and estimated wire loads. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives). Rows marked at -40 C and 85 C were run at both temperatures at each corner, and each figure is the worst of the two.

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

The whole modulator converts at every corner with every analog block on transistors, the drawn int1 extracted, and the cancellation logic co-simulated in Icarus through d_cosim; the post script checks the co-simulated output bit for bit against a reference of the formula. Each SNDR figure is one 256-point spectrum with eight bins in band, which scatters by several dB from record to record (estimator_spread in signoff/pending), so the spread from 63.1 to 71.7 dB over the corners says little about the corners themselves. int1 samples its input through bootstrapped switches, which took ss_cold from 39.1 dB in the first cut to 66.5 dB (doc/failures/sndr_ss_cold.md). The drawn first integrator has no DRC error, matches its schematic in LVS and catches its planted layout fault. It still settles too slowly at tt, 85 C and at ss_cold, for reasons and attempts given in doc/failures/lemcas_ota.md. The modulator took 1294 s of CPU at tt in that CI run (4.42 s a cycle, with the machine shared by the other benches) and 1140 s (3.89 s a cycle) with most of the machine to itself, within the plan's 4 s (doc/run_time.md). CI took 23 minutes. The behavioural model, the calibration logic and the OpenROAD flow are not built yet. Every open row and every missed budget of the plan stands in signoff/pending with its figure.

## Running it

You need the tools of the chip machine image: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, KLayout's Python module in $PYTHON_EXE, Magic and netgen, Icarus Verilog, Python 3 and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the run ends with `SIGNOFF OPEN`.

Set up and run the whole modulator on transistors at the typical corner. It prints the in-band SNDR (sndr_db), the first integrator's peak swing, the power and the run's CPU time, and takes about 20 minutes:

    make setup modulator

Run the tests of the logic, the model equations and the measurement scripts:

    make test

`bash .ci/run` installs what it needs, builds the logic, the layout and the merged extraction of int1 (`make extract`), runs the tests, runs `signoff run` on signoff/lemcas.toml and signoff/lemcas_int1.toml, prints the own checks (flash trip points, clock timing, switches and the amplifier at int2's and int3's bias at the three corners, and the mismatch of the stage-1 latch, the amplifier and the capacitor ratios over 30 samples), and prints signoff/pending. The two sign-off runs and the own checks run side by side, and the three modulator runs, about 22 minutes each, set the length of CI. `make layout` draws lemcas_int1 into build/layout, and `make crossings` runs each block's shortest bench at the crossing corners (doc/crossings.md).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice decks, their post scripts and the crossing corners |
| layout/ | the script that draws lemcas_int1, and the one that draws its picture |
| rtl/ | lemcas_cancel, the cancellation logic in SystemVerilog |
| lemcas/ | Python measurement code and the ideal difference-equation model |
| tests/ | pytest tests and the planted fault patches |
| signoff/ | lemcas.toml, lemcas_int1.toml, the copied limits and the list of open items |
| doc/ | datasheet, design review, amplifier, layout, run time, crossings and the design failure notes |
