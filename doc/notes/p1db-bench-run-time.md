# P1dB bench run time

## Failure

The first swept-power bench (14 steps of 150 ns from 0 to 22 dBm, 2.1 us in all) had not finished after the
bench's 15-minute limit at tt, so the row gave no value.

## Cause

With the real shunts the transient runs at about 11 ps a step on average, below the 20 ps cap, because the
local truncation error limits it. Each step costs 1 to 4 ms of CPU in transmit mode, most at high power, where
the floating bodies and the junctions make Newton take more iterations. The Gear method was tried on a 200 ns
cut of the same deck: it took 2 min 40 s against 1 min 13 s for the trapezoidal method and read the output
amplitude 1.3% lower, so it was not taken.

## Fix

Steps of 120 ns, five time constants of the gate and body networks (about 23 ns and 18 ns), and seven power
levels (0, 6, 12, 14, 17, 20 and 22 dBm). The d1 island has a time constant of about 2 us (60 kohm into its
32.7 pF DC block), which no step length within CI can cover. The op point sets it to V_OFF before the sweep,
and the bench prints the peak junction voltages, which show whether the junctions conduct enough to move it.
