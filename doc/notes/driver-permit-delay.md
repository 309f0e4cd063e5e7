# Permit delay after extraction

## Failure

The permits of the drawn driver release later than the schematic's. A transient of the extracted RX permit at tt
rose after 134 ns against 114 ns on the schematic (+17%), and its release took 5.1 ns against 3.3 ns.

## Cause

Each permit resistor is drawn as straight segments in series, because a bent res_high_po reads longer in LVS.
Every segment adds its two contact heads, about 0.96 kohm a segment: +4% on the 100 um resistor of five
segments, +4.6% on the 250 um one and about +2.3% on the 1000 um ones. The ramp node also carries about 76 fF of
wiring (7.6% of the 1 pF MIM), 56 fF of it to VSS. About 5% is left unexplained.

## Fix

None needed. A longer permit only widens the break-before-make gap, and it delays each release by tens of
nanoseconds against the 1 us settling limit. The switch configuration's function and island testbenches at tt
with the drawn driver (`signoff sim`) read a gap of 271 to 283 ns over five mismatch samples (229 to 234 ns
with the schematic driver) and island_ready_us 0.53 us (0.50 us). Fewer, longer segments would pull the delay
back if a release ever needs to be faster.
