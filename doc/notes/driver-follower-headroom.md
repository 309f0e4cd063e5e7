# Driver follower headroom at ss_cold

## Failure

In the first version of the V_OFF string the upper diode and the BTX source follower were nfet_01v8 devices (40 um and 20 um, L = 0.18 um). At ss_cold the island bench (receive into transmit, 8 us) left every island 63 mV below its transmit operating point at 8 us, still rising at 0.9 mV/us, while tt and ff_hot were ready within 1.7 us. The strong resistors were not yet trimmed in that run.

## Cause

The follower's gate cannot rise above VDD, and at ss_cold an nfet_01v8 with its source at 0.88 V and its body at VSS needs about 0.8 V of gate-source voltage to conduct. At 1.62 V the strong string therefore ran at 1.6 uA instead of tens of microamperes, its upper node sat 2 mV below VDD, and the sink follower, whose gate the starved string left near 0 V, held BTX down. A DC run of a 20 um / 0.18 um follower with its gate at VDD and its source at 0.85 V gave 1.0 uA for nfet_01v8 and 42 uA for nfet_01v8_lvt at ss_cold.

## Fix

The upper diode and the source follower are nfet_01v8_lvt devices, and both were made three times wider (120 um and 60 um), which lowers their gate-source voltage at a given current without changing the ratio that sets the hold current. The island bench at ss_cold now reads an island ready time of 1.88 us, with every island within about 10 mV of its operating point at 8 us.
