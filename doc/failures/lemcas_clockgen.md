# lemcas_clockgen design failures

## Non-overlap too short at ff_hot

The first version had no gap delay beyond the feedback gates and drivers. It gave 0.61 ns of non-overlap at typical and 0.41 ns at ff_hot, below the 0.5 ns needed at every corner, and its p1d and p2d delays were 0.40 ns at typical. Two inverters with 0.45 um channels now sit between each phase request and its drivers, and the delay inverters use 0.55 um channels. The non-overlap is 1.02 ns at typical and 0.80 ns at ff_hot.

## Slow phase edges

With 3 um and 6 um output devices the 10 to 90 % edges into 0.5 pF were 0.58 ns at typical. The drivers were widened to 4 um and 8 um with a 1 um and 2 um stage in front, which gives 0.45 ns at typical.

## Slow phase edges at ss

With 4 um and 8 um drivers the slowest 10 to 90 % edge into 0.5 pF was 0.63 ns at ss_cold and 0.69 ns at ss, 1.08 V, 85 C with bcs passives, against the plan's 0.5 ns. The drivers are now 6 um and 12 um in three fingers behind 1.5 um and 3 um stages. The slowest edge reads 0.44 ns at ss_cold, 0.32 ns at tt, 0.24 ns at ff_hot and 0.48 ns at ss, 1.08 V, 85 C, bcs (clockgen_check, schematic). The non-overlap stays between 0.79 ns (ff_hot) and 1.54 ns, and the strobe still falls 0.18 ns or more after p1 starts to fall.

With the wider drivers the modulator bench's operating point was no longer found at tt: gmin stepping, source stepping and the transient fallback all failed (`signoff sim signoff/lemcas.toml modulator --corner tt`, int1 extracted). The clock generator holds its phase in cross-coupled gates, and the operating point must choose a state. The modulator deck now gives Newton a first guess (.nodeset, not a condition) of the state that clk low at the start implies, p1 on and p2 off, beside the definite states it already sets for the latches. With it, dynamic gmin stepping converges at tt, ss_cold and ff_hot.
