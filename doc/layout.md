# Drawn first integrator

lemcas_int1 is drawn whole, with its OTA, CMFB, switches and capacitors. The script layout/lemcas_int1.py places the kit's SG13_dev cells (nmos, pmos, cmim, ptap1, ntap1) one at a time and draws every wire itself as straight segments and vias on fixed tracks. No router, generator library or schematic writer is involved. The top cell holds one subcell, lemcas_int1_bootsw, placed three times for the bootstrapped switches. The cell measures about 341 um by 572 um, and the capacitor array takes most of it.

![lemcas_int1 layout](lemcas_int1_layout.png)

The picture is made by layout/plot.py. The horizontal bands are the Metal3 tracks and the vertical lines at the sides are the Metal4 trunks.

## Floorplan

The devices sit in horizontal rows, stacked from top to bottom, with a routing channel between rows. The floorplan follows the sensitivity of the nets. The switches and the amplifier sit on the same side of the capacitor array, below it, so that the summing nodes and top plates take the shortest wires and the outputs the next shortest.

| row | contents |
|---|---|
| capacitor array | 40 units of Cs1 and Cf1 in a ring of 30 dummies, 23.04 um a side |
| switch pmos | the PMOS halves of the reference, DAC and top-plate switches, and the clock gating |
| switch nmos | the NMOS halves of the same switches, and the clock gating |
| bootstrapped switches | the input switches of both sides with the calibration short between them, one lemcas_int1_bootsw each |
| output loads | the output loads of both sides and the CMFB sense and bias capacitors |
| CMFB switches | one NMOS row and one PMOS row |
| OTA sinks | the folding sinks, ABBA, and the bias mirrors |
| OTA NMOS cascodes | the cascodes and the NMOS halves of the boosters, mirrored about the booster tails, and the fold-node reference |
| OTA tail and pair | the input pair, ABBA, between the two halves of the tail, then the three level shifters |
| OTA cascodes | the PMOS cascodes, ABBA, the bias diodes, the current sources of the level shifters and the PMOS halves of the boosters |
| OTA loads | the PMOS loads in four parts a side, ABBAABBA, and the load-density bias devices |

The top-plate switches of both sides stand at the left end of the switch rows, nearest the trunks, because the top plates and summing nodes are the most sensitive nets. The DAC and reference switches follow in pairs, positive side first, and the clock gating stands at the right. The output loads row has room at its right end for a switched load capacitor and its switch on each side.

Each bootstrapped switch is one subcell with two rows, its boost, bottom-plate and control capacitors above and its NMOS and PMOS devices below, with every gate, drain and plate facing the channel between them. Its gate, top and bottom plates, pass control, follower, clamp and limit nets are wired on the subcell's own tracks and trunks, and only its signal sides, clocks and rails leave it, at its top edge. Their wiring is short: the boosted gate carries about 15 fF and the pass control about 14 fF, where the shared channels gave the pass control 75 fF.

The amplifier's devices come from OTA_DEVICES and its rows from OTA_ROWS in the script. A new amplifier replaces those two alone, and the rest of the drawing follows, since channels and trunks are laid out from the rows.

PMOS n-wells are tied to vdd, except those of the input pair (tied to tail), of each level shifter (tied to its own source) and of the two top-plate devices of each bootstrapped switch (tied to its boosted plate). Each row gets a substrate or well tie at both ends of every well and wherever it runs more than 12 um without one.

## Matching

The array holds Cs1 as 4 units a side (A on the positive side, B on the negative side) and Cf1 as 16 units a side (C, D). Each group is symmetric about the centre of the array, so all four centroids coincide. The outer ring holds dummies with both plates on vss. The units stand 3 um apart, more than the rules ask, because the bottom plates of the two sides' Cf1 units face each other across the checkerboard and their coupling loads the outputs.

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

The array's rows face each other in pairs (the first and second active rows, the third and fourth, the fifth and the bottom dummies), so that each pair shares one channel. Every net of the array then runs in three channels instead of five. Tracks of capacitor rows run at a 3 um pitch, because they span the whole array.

The summing nodes, top plates and bottom plates float for part of each cycle, so a clock that couples into one half of them more than the other leaves a differential offset. Their two halves therefore run on adjacent tracks and trunks, where any clock couples into both alike, and vss and vdd separate them from the clocks and the top plates from the bottom plates. Each summing node lies next to the top plate that joins it in p2. The trunks of these nets sit nearest the rows at a 3 um pitch, so their tracks are the shortest. The two outputs are kept apart instead, because their coupling adds to the amplifier's load: outn takes the first track of each channel and the outermost trunk, and outp the last track and the trunk nearest the rows.

Inside a bootstrapped switch the gate takes the track nearest the devices, so that its seven pin wires are the shortest, with the bottom plate beside it and the pass control beyond, away from the clocks. The gate's coupling to the pass control slows its rise.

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

The script holds three device tables, flattened from the schematics, each device with its model, width, length, fingers and terminals. OTA_DEVICES holds the amplifier, DEVICES the switches, clock gating, output loads and CMFB, and BOOTSW one bootstrapped switch with its signal sides a and b. The names follow the schematic's instances (ota.mp1 is xota's xmp1, refap.n is xrefap's NMOS). A device may be split into parts, given as a count of equal parts or as the fingers of each (38+37), and netgen merges the parts again. OTA_ROWS, ROWS and BOOTSW_ROWS list the devices of each row from left to right, a part as name/k and a bootstrapped switch as @name. GROUPS gives each bootstrapped switch its own signal sides and clocks. When a schematic changes, edit the table and the rows to match. The script stops if any device or part is missing from the rows or placed twice.

## Results

The table matches lemcas_int1, lemcas_bootsw, lemcas_ota and lemcas_cmfb as committed, with int1's reference and DAC gates at mult 8. The figures come from `signoff run signoff/lemcas_int1.toml` on commit 17ef91f, every int1_step figure on Magic's extraction.

| check | figure |
|---|---|
| DRC, kit KLayout deck, one thread | 0 errors |
| LVS, Magic and netgen | match |
| area | 192663 um2 (lemcas_int1.area_um2) |
| wiring capacitance | 4040 fF (lemcas_int1.wiring_fF) |
| int1_settling, tt | 23.2 ns at -40 C, 28.3 ns at 85 C |
| int1_settling, ss_cold | 38.2 ns at -40 C, 40.9 ns at 85 C |
| int1_settling, ff_hot | 16.2 ns at -40 C, 20.0 ns at 85 C |
| planted fault layout_cf_unit_as_cs | caught by LVS |

The settling row misses its limit of 24 ns at tt, 85 C and at ss_cold, as the amplifier does on the schematic (38.95 ns at ss_cold, 85 C). The drawing adds 1.96 ns there, within the 2 ns that the floorplan allows, and doc/failures/layout_int1_settling.md records where it goes. On the same extraction the switch bench reads int1's sampling error at 0.0012 to 0.0026 mV at the three corners, but the bootstrapped gate rises about twice as slowly as on the schematic (doc/failures/lemcas_bootsw.md).

## Planted fault

tests/faults/layout_cf_unit_as_cs.patch wires one Cf1 unit of the positive side as a Cs1 unit. LVS must then fail, and it reports xcsp1 at 2654 um2 of MIM in the layout against 2123 um2 in the schematic.
