# lemcas_clockgen design failures

## Non-overlap too short at ff_hot

The first version had no gap delay beyond the feedback gates and drivers. It gave 0.61 ns of non-overlap at typical and 0.41 ns at ff_hot, below the 0.5 ns needed at every corner, and its p1d and p2d delays were 0.40 ns at typical. Two inverters with 0.45 um channels now sit between each phase request and its drivers, and the delay inverters use 0.55 um channels. The non-overlap is 1.02 ns at typical and 0.80 ns at ff_hot.

## Slow phase edges

With 3 um and 6 um output devices the 10 to 90 % edges into 0.5 pF were 0.58 ns at typical. The drivers were widened to 4 um and 8 um with a 1 um and 2 um stage in front, which gives 0.45 ns at typical.
