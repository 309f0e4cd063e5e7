# Settle bench time step

## Failure

The first settling bench held two copies of the switch in one transient, one switched to transmit at 50 ns and
the other to receive at 1050 ns. After 10 minutes of CPU it stopped at 1.35 us with "Timestep too small".

## Cause

The two copies share one time step, so each copy's stiff events (the islands of the off TX stacks, the driver's
Schmitt triggers) cut the step of the other. A single copy switched to receive ran 500 ns in 23 s without
trouble.

## Fix

One copy and two transients in one deck. The first goes from receive to transmit with the power amplifier's
tone, then the bench alters a direction source and the two tone levels and runs the second, from transmit to
receive with the antenna's tone. Each run writes its own record, and the settling command takes one edge a file.
At tt the bench now takes about 3.5 minutes.
