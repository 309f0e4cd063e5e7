# TX island discharge order

## Failure

The island discharge switch of each TX stack (xdis, s2 to VSS) and the driver's BTX ground both followed GTX directly. When the stack was turned on with power on the path (EN dropped in a packet, or a TX_EN glitch of a few nanoseconds), s2 fell to 0 V in about 1 ns while the stack gates rose through their 18 kohm in about 20 ns. At ff_hot with 14 dBm on the path, M2 then carried about 2.2 V to 2.4 V drain to source for several nanoseconds.

## Cause

The discharge pulled the island sources down before the gates had turned the stack on, so the lower device held the island voltage plus its share of the swing alone.

## Fix

xdis now connects s2 to BTX instead of VSS, so it only ties the island to BTX. The driver grounds BTX only after GTX has been high for one permit delay (about 110 ns at tt), when the stack gates are up and the devices are on, so the islands fall through a conducting stack. A TX_EN glitch shorter than that delay leaves BTX at V_OFF. The RX release then waits a second permit delay, so the islands fall while the RX shunts still hold the RF line at 0 V DC (see RF line DC level while the islands move).

The glitch bench starts in transmit at ff_hot with 14 dBm on the path, drops TX_EN for 2, 5, 10 and 20 ns, then drops EN (benches/glitch.sp):

| Window | Peak gate to channel (V) | Peak drain to source (V) |
|---|---|---|
| steady transmit, 30 to 95 ns | 1.57 | 0.94 |
| TX_EN glitches, 95 to 950 ns | 1.60 | 1.51 |
| EN drop, 995 to 1200 ns | 2.02 | 1.51 |
| isolated, 1200 to 1300 ns | 2.03 | 0.08 |

BTX stayed at 1.05 V or above through the glitches (V_OFF 1.095 V) and was grounded about 115 ns after the EN drop. From then on the stacks are on with their gates at VDD = 1.98 V, so the gate-to-channel peak of the EN drop and isolated windows is VDD plus the residual swing on the conducting stack (about 40 mV at 14 dBm). That on-state stress follows from the gate drive at VDD. The glitch bench was run at ff_hot only.
