# OpenROAD flow of the logic

## Detailed routing too slow for CI

The first run of the stock flow on lemcas_logic synthesised 10,302 cells with ABC's speed script, placed them at 35 % core utilisation with a placement density of 0.60, and left the detailed router 3,457 violations after its first iteration, which alone took 3 min 35 s on two threads. The whole bench must finish within 10 minutes on two cores, so that run was stopped. The congestion was low (Metal2 at 25 % and Metal3 at 20 % of their resources), so the violations came from pin access in dense clusters of cells, not from a lack of tracks.

Two changes fixed it. Synthesis now uses ABC's area script (ABC_AREA = 1), which gave 8,485 cells instead of 10,302 and is ample at 62.5 ns. Every cell gets one free site on each side in global and detailed placement, and the placement density is 0.50 at 40 % utilisation. The first iteration then leaves about 1,330 violations in 58 s and the router ends clean after four iterations in 3 min 3 s. The whole bench (`make flow`, flow, both corner timings and the report) took 5 min 26 s of wall time and 558 s of CPU on two cores.

| setting | first iteration | violations after it | detailed route | flow up to routing |
|---|---|---|---|---|
| speed script, density 0.60, no padding | 3 min 35 s | 3,457 | stopped | |
| area script, density 0.65, padding 1 | 1 min 19 s | 1,429 | 4 min 08 s | 5 min 57 s |
| area script, density 0.50, padding 1, 35 % | 52 s | 1,345 | 2 min 28 s | 4 min 16 s |
| area script, density 0.50, padding 1, 40 % | 58 s | 1,330 | 3 min 03 s | |

## Kit's routing tracks

The platform's make_tracks.tcl puts Metal1, Metal3 and Metal5 on a 0.48 um pitch in y, which misses the 3.78 um rows, and Metal2 and Metal4 on 0.42 um in x, which misses the 0.48 um sites. On lemcas_cancel its pin access found 771 unique instance patterns instead of 64 and took 1 min 09 s instead of 9 s, and the first two iterations left 1,047 and 559 violations instead of 527 and 256. The flow now makes its own tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (flow/make_tracks.tcl) with a global routing layer adjustment of 0.3.
