# lemcas_ota

## Plain folded cascode short of gain

The first cut was a plain folded cascode with a 100 uA output branch, and its ota_dc gain (schematic) was 42 dB at tt, 38 dB at the swing ends. The sg13_lv NMOS has a low intrinsic gain at the 0.15 V to 0.25 V drain voltages that the 1.08 V stack allows (gm/gds of 15 to 30, even at L = 2 um), so the fold node resistance times one cascode gain cannot reach 1000. The NMOS cascodes are now regulated by a single-transistor booster each. The PMOS side keeps a plain cascode, because a PMOS booster would need a Vsg of headroom above the load.

## Fold node too high at ss_cold

With 0.5 um boosters the fold node sat at the booster's Vgs, 0.33 V at ss_cold, so the NMOS cascode had no drain voltage left at a 0.34 V output and gain fell to 35.8 dB at vod = -0.4 V (scratch sweep with an ideal ib, ss, 1.08 V, -40 C). The boosters are now 2 um long and run at 5 uA. The longer channel lowers Vt by the reverse short-channel effect, and the fold node now sits at 0.19 V at ss, 85 C.

## Load cascode bias lost at high temperature

A plain long PMOS diode set vbpc. At ss, 1.08 V, 85 C it pushed the PMOS cascodes into triode (vds 0.06 V) and gain at the swing end fell to 47.5 dB. vbpc now comes from a diode at cascode density stacked on a narrow triode PMOS, which tracks the load's saturation voltage. The output loads also run from their own bias (vbpl) at half the tail density.

## vbcm replica oscillated with the CMFB

The first replica copied the regulated cascode with its own booster and fed its output back to the replica sink gate. In the ota_cmfb_check transient at tt this loop relaxed with a 2 us period, vbcm swung from 0.26 V to 0.40 V, and the output common mode wandered by 20 mV. The replica sink is now a plain diode on vbcm, 11 um instead of the 12 um that a strict tenth would give, to cancel the offset from its higher drain voltage. The output common mode now holds within 4.1 mV of vcm at every corner and the ripple is about 3 mV peak to peak.

## Booster peaking at ff_hot

At ff_hot, with a feedback factor of 0.95 into 1.5 pF, the booster loop peaked near 450 MHz and the estimated loop phase margin was about zero. A 0.1 pF MIM capacitor on each booster output keeps it below the fold pole, and the same estimate now gives 64 degrees at ff_hot and 70 degrees at tt.

## Booster lock-up after a full-scale step

A full-scale int1 step kicks the summing nodes 0.36 V apart at the start of p2, the input pair switches fully and one fold node rises. Its booster then pulled the cascode gate to ground, and the 5 uA booster load recharged it so slowly that the cascode stayed off for about 10 ns, and the 0.2 V step overshot to +0.83 V (int1_step, schematic, tt, -40 C). A diode between each booster and its cascode gate now keeps the gate near 0.35 V, and the booster load is doubled. int1 now settles in 16.9 ns at tt and 24.8 ns at ss_cold, -40 C, but the gain at 85 C fell to 51.4 dB at ff_hot and the int1 sampling-phase margin to 45.6 degrees at ff_hot, -40 C (CI run, schematic), so the booster needs another pass.
