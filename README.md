# LEMCAS

LEMCAS is a fully differential switched-capacitor delta-sigma modulator for the receive path of an xDSL analog front end, on IHP SG13G2 with sg13_lv devices. It is a 2-1 cascade: a second-order stage with a 1-bit StrongARM quantizer passes its quantization error to a first-order stage with a 3-bit flash quantizer, and cancellation logic combines the two streams so that the first-stage error cancels and the second-stage error is shaped to third order. It runs from a 16 MHz clock over a 500 kHz band (oversampling ratio 16). A start-up calibration trims one coefficient of the cancellation filter to the integrators actually built. It runs in the logic with the input shorted and the stage-1 threshold dithered, and it is checked on a real-number behavioural model of both stages.

```
 clk --> clockgen --> p1 p1d p2 p2d (and complements), strobe
                                                      +--> latch ------------------ y1 ---+
 inp,inn --> int1 --v1--> int2 --v2-------------------+      ^ dither (taps 8/6)          |
 (50 ohm)    ^ y1          ^ y1                       +--> int3 --v3--> flash -- t[6:0] --+
             | cal_en      |                               ^ y1, t[6:0]  ladder taps      |
 refp,refn --+-------------+-- bias --> ib1..3, vcmi, vcm (pin)                           v
      logic lemcas_logic: cancel --> y[17:0], calibration --> code[5:0], cal_en, dither
```

## Results

Every figure below comes from a clean-clone `bash .ci/run` of commit f4c7132, which ran `signoff run` on both configurations. Both configurations simulate the drawn int1 from its extraction in every bench that holds it (int1_step, ota_loop, noise, the modulator and the model's block runs): Magic's flat netlist with the parallel fingers of each transistor merged into one kit device (`make extract`, doc/run_time.md), which the analog configuration, signoff/lemcas_int1.toml, names as its extraction. The other blocks are schematics with junction areas and estimated wire loads. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives) and ff_hot (1.32 V, 85 C, bcs passives). Rows marked at -40 C and 85 C were run at both temperatures at each corner, and each figure is the worst of the two. Model figures come from the behavioural model with parameters from block runs at the same corner.

| row | limit | tt | ss_cold | ff_hot | source | bench | status |
|---|---|---|---|---|---|---|---|
| sndr_typical | at least 55 dB | 67.8 dB | | | transistors, int1 extracted | modulator | met |
| sndr_corners | at least 55 dB | 67.8 dB | 63.1 dB | 71.7 dB | transistors, int1 extracted | modulator | met |
| power | at most 3 mW | 2.08 mW | | | transistors, int1 extracted | modulator | met |
| int1_swing | at most 0.4 V | 0.302 V | 0.293 V | 0.278 V | transistors, int1 extracted | modulator | met |
| int1_settling, -40 C and 85 C | at most 24 ns | 28.9 ns | 42.1 ns | 20.8 ns | transistors, int1 extracted, merged | int1_step | missed at tt and ss_cold |
| int1_settling (analog configuration) | at most 24 ns | 28.9 ns | 42.1 ns | 20.8 ns | transistors, int1 extracted, merged | int1_step | missed at tt and ss_cold |
| ota_gain, -40 C and 85 C | at least 55 dB | 58.2 dB | 56.4 dB | 59.5 dB | transistors, schematic | ota_dc | met |
| ota_stability, -40 C and 85 C | at least 60 deg | 73.1 deg | 74.8 deg | 71.0 deg | transistors, int1 extracted | ota_loop | met |
| cmfb_stability, -40 C and 85 C | at least 45 deg | 76.0 deg | 71.2 deg | 78.5 deg | transistors, int1 extracted | ota_loop | met |
| input_noise, 85 C | at most 60 uVrms | 54.3 uVrms | 54.2 uVrms | 55.5 uVrms | .noise and kT/C, int1 extracted | noise | met |
| bias_startup, -40 C and 85 C | at most 5 us | 0 us | 0 us | 0 us | transistors, schematic | bias_startup | met |
| model_sndr | at least 63 dB | 67.4 dB | 67.0 dB | 66.8 dB | model | model | met |
| cal_gain | at least 6 dB | 6.34 dB | | | model | model_cal | met |
| model_agreement_db (goal) | at most 3 dB | 0.5 dB | | | model against transistors | | met |
| model_dr (stretch) | at least 72 dB | 73.4 dB | 73.7 dB | 73.6 dB | model | model | met |
| flash_offset (stretch), 30 samples | sigma at most 8 mV | 6.0 mV | | | transistors, schematic | flash_offset | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | logic | logic_bench, reset_test | met |
| flow_routing | 0 violations | 0 | | | OpenROAD flow | flow | met |
| flow setup and hold slack, slow and fast | at least 0 ns | 20.67, 0.55, 20.89, 0.20 ns | | | OpenROAD flow | flow | met |

The whole modulator converts at every corner with every analog block on transistors, the drawn int1 extracted, and the cancellation logic co-simulated in Icarus through d_cosim; the post script checks the co-simulated output bit for bit against a reference of the formula. One 256-cycle record with eight bins in band scatters by about 3 dB, so the spread from 63.1 to 71.7 dB over the corners says little about the corners themselves, and a faithful model would miss the 3 dB agreement with one record at tt in 48 % of trials, against the plan's 2 %. The bench can pool records run side by side, but even one record a corner leaves CI over its 30 minutes (doc/estimator.md). The behavioural model runs the same loop in real-number SystemVerilog with the logic in Verilator, calibrates, and reads 67.4 dB at tt with noise. Its calibration search ends 2 to 5 codes below the best code, so cal_gain is met with 0.34 dB to spare (doc/model.md). The logic passes its self-checking bench and its reset test, and the kit's stock OpenROAD flow routes it with no violation and positive slack at both Liberty corners. The drawn first integrator has no DRC error, matches its schematic in LVS and catches its planted layout fault, but it still settles too slowly at tt, 85 C and at ss_cold (doc/failures/lemcas_ota.md). The four planted faults (amplifier cascode bias, int3 branch size, int1 layout, calibration comparison) are each caught. CI took 30.7 minutes on eight cores in the clean-clone run of commit f4c7132, against the budget of 30; its total CPU time was not read there, because the script read it in a subshell, and the mended script prints it as ci_cpu_s. A faster first-integrator amplifier and a compact redrawing of int1 were built and run through CI, but each lowered cal_gain below 6 dB, so neither is in the design yet (doc/ota.md, doc/failures/lemcas_calibration.md). Every open row and every missed budget of the plan stands in signoff/pending with its figure.

## Running it

You need the tools of the chip machine image: ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, KLayout's Python module in $PYTHON_EXE, Magic and netgen, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME, Python 3 and `signoff`, the project's sign-off tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. While rows stand in signoff/pending the run ends with `SIGNOFF OPEN`.

Set up and run the whole modulator on transistors at the typical corner. It prints the in-band SNDR (sndr_db), the first integrator's peak swing, the power and the run's CPU time, and takes about 25 minutes:

    make setup modulator

Run the tests of the logic, the model, the model equations and the measurement scripts:

    make test

`bash .ci/run` installs what it needs, builds the logic, the behavioural model, the layout and the merged extraction of int1 (`make all extract`), runs the tests, runs `signoff run` on signoff/lemcas.toml and signoff/lemcas_int1.toml, prints the own checks (flash trip points, clock timing, switches and the amplifier at int2's and int3's bias at the three corners, the amplifier noise by device group, and the mismatch of the stage-1 latch, the amplifier and the capacitor ratios over 30 samples), prints signoff/pending and its own CPU time. The models configuration runs beside the analog configuration and then the own checks, and its modulator runs, about 28 minutes each in CI, set the length of CI. Other targets:

| target | what it does |
|---|---|
| `make model` | builds the behavioural model with the logic in Verilator (build/model) |
| `make flow` | runs the OpenROAD flow of lemcas_logic and prints its route and slack figures (build/flow) |
| `make logic-bench`, `make reset-test` | the self-checking bench of the logic and its reset test |
| `make model-sweeps` | SNDR against level, a long spectrum and the calibration over 16 noise seeds in the model, at tt and ss_cold (doc/model.md) |
| `make layout` | draws lemcas_int1 into build/layout |
| `make crossings` | each block's shortest bench at the crossing corners (doc/crossings.md) |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice decks, their post scripts, the logic benches and the crossing corners |
| layout/ | the script that draws lemcas_int1, and the one that draws its picture |
| rtl/ | lemcas_cancel, lemcas_calibration and the top lemcas_logic in SystemVerilog |
| model/ | the behavioural loop in real-number SystemVerilog, its Verilator top and its amplifier deck |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| lemcas/ | Python measurement code, the model driver and the ideal difference-equation model |
| tests/ | pytest tests, their cases and the planted fault patches |
| signoff/ | lemcas.toml, lemcas_int1.toml, the copied limits and the list of open items |
| doc/ | datasheet, design review, model, estimator, amplifier, layout, run time, crossings, plots and the design failure notes |
