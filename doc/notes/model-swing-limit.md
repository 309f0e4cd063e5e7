# Swing run of the model fit

## Failure

The model bench's swing run drives the far TX unit of the extracted core at rising levels to fit the knee of the
shunt element's compression term. With levels up to 3.4 VDD (6.1 V at tt) it stopped at tt with "Timestep too
small" at the far stack's upper body (t2_body1), in the step from 5.8 to 6.1 V. With a 1 ps maximum step the same
deck stopped at 5.4 V, and with Gear integration in the same step. At ss_cold a run stopped at 5.7 V. Runs at ss_hot to
6.5 V and at ff_hot to 7.0 V finished.

## Cause

The feed-forward MIM makes the upper body follow the RF node, so at 5.8 V of drive it swings from -4.1 to 3.7 V.
The p-well junction to the deep n-well then conducts on every positive peak, and the well, which sits at VDD
behind 100 kohm, swings from 0.1 to 3.5 V with it. The junction cards have rs = 0, and the time step cannot follow
the junction's exponential there. Where the runs finished, the stack's conduction began between 5.0 V (ss_hot)
and 5.8 V (ff_hot), at or beyond the levels where other corners stop.

## Fix

The stack is driven to 4.5 V at most, past the node swing at the 22 dBm top of the P1dB testbench. No corner shows
conduction above the fit's floor (2% of the off conductance) there, so the TX knee is placed where the element's
conduction at 4.5 V would reach the floor, a lower bound that the bench prints as tx_knee_bound = 1, and the model's
P1dB is then a low estimate. The onset width is held at 6% of the knee, the ratio that two-parameter fits gave over
the finished runs at ss_hot and ff_hot. The RX units compress from about 0.85 V and are fitted over their own
levels, to 1.15 V.
