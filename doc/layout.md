# Drawn first integrator

lemcas_int1 is drawn whole, with its OTA, CMFB, switches and capacitors, as one flat cell. The script layout/lemcas_int1.py places the kit's SG13_dev cells (nmos, pmos, cmim, ptap1, ntap1) one at a time and draws every wire itself as straight segments and vias on fixed tracks. No router, generator library or schematic writer is involved. The cell measures about 310 um by 585 um, and the capacitor array takes most of it.

![lemcas_int1 layout](lemcas_int1_layout.png)

The picture is made by layout/plot.py. The horizontal bands are the Metal3 tracks and the vertical lines at the sides are the Metal4 trunks.

## Floorplan

The devices sit in horizontal rows, stacked from top to bottom, with a routing channel between each pair of rows.

| row | contents |
|---|---|
| OTA loads | the PMOS loads in four parts a side, ABBAABBA, and the load-density bias devices |
| OTA cascodes | the PMOS cascodes, ABBA, the bias diodes, the current sources of the level shifters and the PMOS halves of the boosters |
| OTA tail and pair | the input pair, ABBA, between the two halves of the tail, then the three level shifters |
| OTA NMOS cascodes | the cascodes and the NMOS halves of the boosters, mirrored about the booster tails, and the fold-node reference |
| OTA sinks | the folding sinks, ABBA, and the bias mirrors |
| small capacitors | the CMFB sense and bias capacitors, and the output loads |
| CMFB switches | one NMOS row and one PMOS row |
| capacitor array | 40 units of Cs1 and Cf1 in a ring of 30 dummies, 23.04 um a side |
| switches | one PMOS row and one NMOS row |
| boost capacitors | the boost, bottom-plate and control capacitors of the three bootstrapped switches |

The switch rows are mirrored about their middle. The bootstrapped input switch of the positive side sits at the left end with the positive reference, DAC and top-plate switches, the negative side mirrors it at the right end, and the calibration short and its clock gating sit in the middle. Every wire of the array leaves it downwards, so the switches sit below the array, where the bottom plates arrive first.

PMOS n-wells are tied to vdd, except those of the input pair (tied to tail), of each level shifter (tied to its own source) and of the two top-plate devices of each bootstrapped switch (tied to its boosted plate). Each row gets a substrate or well tie at both ends of every well and wherever it runs more than 12 um without one.

## Matching

The array holds Cs1 as 4 units a side (A on the positive side, B on the negative side) and Cf1 as 16 units a side (C, D). Each group is symmetric about the centre of the array, so all four centroids coincide. The outer ring holds dummies with both plates on vss.

```
x x x x x x x x x x
x C D C D C D C D x
x D C B A D C D C x
x C D A B B A D C x
x C D C D A B C D x
x D C D C D C D C x
x x x x x x x x x x
```

The top plate (TopMetal1) of each Cf1 unit is on the summing node and its bottom plate (Metal5) on the output, so the larger bottom-plate parasitic loads the output and not the summing node. The Cs1 top plates sit on topp and topn.

In the OTA, the input pair, the sinks and the loads are split and placed common-centroid in their own rows, and the cascodes of both sides sit side by side. The CMFB sense capacitors are placed as a pair, and so are its two bias capacitors.

## Wiring

Each device leaves its sources on the channel below it and its drains and gates on the channel above. Rows drawn mirrored swap the two. Wires going down use Metal2, wires going up use Metal4, and the tracks in the channels use Metal3, one track for each net. Two nets therefore never share a metal where their wires cross, whatever the placement. A net that reaches more than one channel, and every port, gets a vertical Metal4 trunk. It stands left of the rows, or right of the rows around its channels where its pins lie nearer that edge.

The summing nodes, top plates and bottom plates float for part of each cycle, so a clock that couples into one half of them more than the other leaves a differential offset. Their two halves therefore run on adjacent tracks and trunks, where any clock couples into both alike, and vss and vdd separate them from the clocks and the top plates from the bottom plates. Each summing node lies next to the top plate that joins it in p2. The two outputs are kept apart instead, because their coupling adds to the amplifier's load. Tracks under a capacitor row run at a 1.6 um pitch, because they span the whole array. The trunks of these nets sit nearest the rows, so their tracks are the shortest.

Every port is a text label on Metal4 at the top of its trunk. sump and gatep, sumn and gaten, and cmcfb and cmcota are separate nets inside the cell, and the level above joins each pair. A port that no device uses (p1db, since the bootstrapped switches take p1d alone) still gets a labelled stub, so that LVS finds it on both sides.

## Building and checking

Build the layout and the schematic copies for LVS:

    make layout

It writes build/layout/lemcas_int1.gds, and copies circuits/lemcas_int1.spice and the cells it uses into build/lvs/ without their wire-estimate capacitors (lines cw...), because an LVS schematic must hold no ideal element. Never commit the GDS or anything extracted from it.

Check it with a configuration of kind analog that includes signoff/lemcas_int1.limits.toml and lists the build/lvs/ copies as its schematic and build/layout/lemcas_int1.gds as its layout (build/int1.toml, for example):

    signoff run build/int1.toml --only drc,lvs,pex
    signoff extract build/int1.toml lemcas_int1
    signoff sim build/int1.toml int1_step --corner tt

The second command runs only the extraction and the match, in a few seconds, which suits quick turns. Redraw the picture after a change:

    $PYTHON_EXE layout/plot.py build/layout/lemcas_int1.gds doc/lemcas_int1_layout.png

## Changing sizes

The device table DEVICES at the top of the script holds every transistor and capacitor of lemcas_int1 outside the array, flattened, with its model, width, length, fingers and terminals. The names follow the schematic's instances (ota.mp1 is xota's xmp1, inputp.switch is xinputp's xswitch). A device may be split into parts, given as a count of equal parts or as the fingers of each (38+37), and netgen merges the parts again. ROWS lists the devices of each row from left to right, a part as name/k. When a schematic changes, edit the table and the rows to match. The script stops if any device or part is missing from the rows or placed twice.

## Results

The table matches lemcas_int1, lemcas_bootsw, lemcas_ota and lemcas_cmfb as committed, with int1's reference and DAC gates at mult 8. The figures come from `signoff run signoff/lemcas_int1.toml` on commit 9b9bf2b, every int1_step figure on the extraction.

| check | figure |
|---|---|
| DRC, kit KLayout deck, one thread | 0 errors |
| LVS, Magic and netgen | match |
| area | 181442 um2 (lemcas_int1.area_um2) |
| wiring capacitance | 4696 fF (lemcas_int1.wiring_fF) |
| int1_settling, tt | 23.8 ns at -40 C, 28.7 ns at 85 C |
| int1_settling, ss_cold | 38.7 ns at -40 C, 43.0 ns at 85 C |
| int1_settling, ff_hot | 16.6 ns at -40 C, 20.6 ns at 85 C |
| planted fault layout_cf_unit_as_cs | caught by LVS |

The settling row misses its limit of 24 ns at tt, 85 C and at ss_cold. The schematic misses it too at ss_cold (35.8 ns at -40 C and 38.9 ns at 85 C, a run of the same deck with a 1 Tohm shunt on every node for its operating point), and doc/failures/layout_int1_settling.md records what the wiring adds.

## Planted fault

tests/faults/layout_cf_unit_as_cs.patch wires one Cf1 unit of the positive side as a Cs1 unit. LVS must then fail, and it reports xcsp1 at 2654 um2 of MIM in the layout against 2123 um2 in the schematic.
