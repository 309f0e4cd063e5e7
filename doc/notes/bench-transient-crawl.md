# Transients that crawl

## Failure

One of the five mismatch samples of the function bench at tt, and the function bench at ss_cold, had not
finished after 10 and 17 minutes of CPU, where the other samples took under a minute. Copies of the decks, run
with the same .spiceinit as signoff (ngbehavior=hsa), crept at steps of about 10 fs: the tt sample from 1.59 us
in receive mode, the ss_cold run from about 0.96 us, while the TX islands charge after the release.

## Cause

A block transient of hurpi_tx_shunt at ss_cold shows it. B steps from 0 V to 0.73 V with G at 0 V, and the
upper body, which the operating point puts at 0 V behind its 18 kohm resistor, reads 0.63 V after 1 us with the
trapezoidal method at a 1 ns step, 0.39 V at 0.1 ns, but 0.05 V at 0.05 ns, 0.0003 V at 0.2 ns, 0.0006 V with the
Gear method, 0.004 V with xmu=0.45 and 0.001 V without the deep n-well diodes. These readings point to the
trapezoidal method ringing on the junction capacitances of the floating body, with the diodes rectifying the
ringing, so that the body drifts towards forward bias where Newton stalls. This was not shown in the whole
switch. The deck of the first stuck tt sample finished in about a minute with either the LNA's ESD pair or the
shunts' well diodes taken out.

## Attempts

| Change | tt sample 4 | ss_cold |
|---|---|---|
| `rshunt=1e12` | crept at 1.59 us | crept |
| with `itl4=100` | crept at 1.65 us | |
| with `gmin=1e-10` | crept at 1.95 us | |
| with `abstol=1e-10 vntol=1e-5` | crept at 1.93 us | |
| all three | crept at 1.93 us | crept at 0.96 us |
| with `reltol=1e-4` | | crept at 1.07 us |
| with `klu` | finished | stopped at 0 s |
| with `xmu=0.3` | crept at 0.38 us | finished, but route loss read 5.7 dB |
| with `xmu=0.45` | crept at 1.36 us | crept at 1.28 us |
| with `xmu=0.4` | crept at 0.53 us | finished, route loss 3.8 dB |
| with `method=gear` | crept at 0.32 us | crept at 1.35 us |
| with `trtol=1` | past 1.01 us after 1 min | past 0.92 us after 1 min |
| 0.2 ns maximum step | crept at 0.73 us | crept at 2.82 us |
| 50 ps maximum step | about 300 s a microsecond | |

## Fix

Every simulation gets `.option rshunt=1e12` from the [spice] table of signoff/hurpi.toml, with which all five
mismatch samples at tt finished under signoff. The shunts leak 1.8 pA a node at most at 1.8 V, under 1 nA in
all, which the supply-current row can carry. ss_cold was not mended by any of these settings. Its cause was the
series resistance of the kit's well-junction cards, and the fix is in doc/notes/junction-series-resistance.md.
