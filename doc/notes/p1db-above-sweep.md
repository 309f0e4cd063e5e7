# P1dB above the sweep

## Failure

At tt the transmit path does not compress by 1 dB within the sweep. In two-step cuts of the bench the loss was
1.57 dB at 14, 20 and 24 dBm. A step at 27 dBm stopped with "Timestep too small" at the upper body of the far
stack 130 ns into the step, and in the full sweep the step from 22 to 24 dBm stopped the same way 12 ns after
its ramp, so the 1 dB point could not be reached by extending the sweep.

## Cause

The island bias holds the off devices at about -1 V gate to channel, and the feed-forward MIMs split the swing
about 50/50 between the two devices, so neither turns on within the sweep. At 24 dBm the node swings about
4.2 V peak, well past the gate-oxide rating of the 1.8 V devices, so the reliable input range ends before the
compression point.

## Fix

The sweep ends at 22 dBm. When the gain has not fallen 1 dB by then, the P1dB command prints the top of the
sweep as pin_1db_dbm, a lower bound, with p1db_compressed = 0. The datasheet must quote such a figure as a bound
and give the gate-oxide limit of the input power beside it.
