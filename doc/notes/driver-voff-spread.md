# Driver V_OFF spread

## Failure

V_OFF is 0.94 V at tt and 0.98 V at ss_hot, but 0.61 V at ss_cold and 1.42 V at ff_hot, outside the 0.9 V to 1.1 V window that the island bias was budgeted for.

## Cause

A drop of about 0.4 V per diode at 0.1 uA needs wide short pfet_01v8 devices (20 um / 0.15 um) in weak inversion. Their threshold and drain-induced barrier lowering move strongly with process and temperature. For comparison, a 5 um / 1 um device drops 0.9 V at 80 nA. The pull-down, 80 um of diode-connected nfet_01v8 channel (eight 0.42 um / 10 um devices, because the kit bins end at 20 um), sits near threshold at about 1 V. Its current ranges from 1.2 nA at ss_cold to 0.38 uA at ff_hot, so it moves the diode drops further in the same direction as the threshold shift.

## Status

This is not fixed in the first cut. Candidates are a pull-down whose current is set by a res_high_po (about 12 Mohm, large in area) and a diode width and length trimmed against all four corners. The peak gate-oxide check of the TX stacks at 17 dBm must be rerun at ff_hot with V_OFF = 1.42 V before any change is chosen.
