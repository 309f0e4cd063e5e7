# Supply current while transmitting at 14 dBm

## Failure

The idd bench of the first CI run (commit 36bb121) read 12.0 uA from VDD while transmitting at 14 dBm, against
0.548 uA without the tone. The tone started 1 us after the switch entered transmit from receive, and the current
was averaged over 0.2 to 0.4 us after that.

## Cause

The current flowed from VDD through the 100 kohm deep n-well resistors of the three TX units into wells that the
tone had pulled down. The same deck on the tree of commit 9269d7f, with the well voltages probed over the same
window, gave these levels at tt.

| Node | Before the tone (V) | Mean with the tone (V) | Minimum with the tone (V) |
|---|---|---|---|
| deep n-well of S_T1A (and S_T1B) | 1.800 | 1.338 | 0.19 |
| deep n-well of S_T2 | 1.800 | 1.496 | 0.61 |
| deep n-well of S_R1A | 1.800 | 1.800 | 1.79 |
| body of M1 in S_T1A | 0.000 | -1.573 | -4.71 |
| body of M2 in S_T1A | -0.001 | -2.355 | -4.98 |

Two units at (1.8 - 1.338) V and one at (1.8 - 1.496) V across 100 kohm give 12.3 uA, which accounts for the
reading. A body can only be pumped to several volts below ground through its junctions, and the levels follow
the same pattern as the numerical charge error in the block transient (note "Block transient integration"). The
cause is the series resistance of the kit's well-junction cards, about 1e-12 ohm after ngspice divides rs by
the area. Changing one model at a time on that tree at tt:

| Models | TX current at 14 dBm (uA) |
|---|---|
| kit well-junction cards, LNA ESD pair with its default series term | 12.0 |
| kit well-junction cards, LNA ESD pair with rs_int = 0 | 10.8 |
| rs = 0 well-junction cards, LNA ESD pair with rs_int = 0 (commit 5b8c8e7, same deck) | 1.05 |

With the rs = 0 cards the wells stay at 1.80 V (1.23 V at the lowest swing), the bodies stay within 2 mV of
0 V in the mean, and the deep n-well resistors carry 5 nA per TX unit. No junction comes near forward bias at
14 dBm, so there is nothing to fix in the circuit. The 1.05 uA that remained is the driver still charging the
islands 1 us after the entry into transmit.

## Fix

The rs = 0 cards (note "Well-junction series resistance") removed the current. The idd bench now takes each
mode's static current from a run that starts at the mode's operating point, prints the level and slope of the
d1 island of S_T1A in the same window, and prints the tone's current twice: from the transmit operating point
(idd_tx_14dbm_ua) and 1 us after an entry from receive (idd_entry_14dbm_ua). It also prints the charge drawn
above the static transmit current over the first 10 us after an entry into transmit (idd_charge_nc).

## Figures of the reworked bench

On the netlists of the working tree at 04:22 UTC on 2026-12-24 (the V_OFF string driver with its strong phase),
the idd bench at tt under `signoff sim` gave:

| Figure | Value | d1 island of S_T1A (V) | Island slope (V/us) |
|---|---|---|---|
| idd_isolate_ua | 0.00095 | 0.000 | 0.000 |
| idd_receive_ua | 0.00097 | 0.000 | 0.000 |
| idd_transmit_ua | 0.219 | 1.015 | 0.000 |
| idd_ua | 0.219 | | |
| idd_tx_14dbm_ua | 0.247 | 1.015 | -0.001 |
| idd_entry_14dbm_ua | 62.4 | 1.007 | 0.017 |
| idd_charge_nc | 0.393 | 1.028 at 10 us | -0.0003 |

With the driver, the core and the LNA model on separate supplies and the tone 1 us after an entry into
transmit, 62.4 uA of the 62.4 uA flows in the driver, which runs its strong V_OFF string for about 2 us after the
release, and 9 nA flows in the core. The deep n-wells stay at 1.80 V and the bodies at 0.5 mV in the mean.
These figures use the 20 ps maximum step of the bench. The P1dB step study found the wells and bodies moving
with the step at 14 dBm, with no junction conducting, so the well current at a finer step is still open.
