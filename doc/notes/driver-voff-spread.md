# Driver V_OFF spread

## Failure

With BTX set by two diode-connected pfet_01v8 devices (20 um / 0.15 um) from VDD and a pull-down of eight diode-connected nfet_01v8 devices, V_OFF was 0.94 V at tt and 0.98 V at ss_hot, but 0.61 V at ss_cold and 1.42 V at ff_hot. At ff_hot the p1db bench read a peak gate-to-channel voltage of 2.11 V on a TX device at 17 dBm, above the 1.98 V rating of nfet_01v8.

## Cause

V_OFF was VDD minus two weak-inversion drops, so it carried the full supply step and twice the pfet threshold shift. The pull-down current, set by an nfet near its threshold, ranged from 1.2 nA at ss_cold to 0.38 uA at ff_hot and moved the drops further in the same direction.

## Fix

V_OFF now comes from a string of res_high_po, a diode-connected nfet_01v8_lvt and a diode-connected pfet_01v8 (body on its source), in that order from VDD. BTX is driven by a source follower and a sink follower that copy the two diodes at half their width, so BTX sits at the node between the diodes. The nfet and pfet drops enter the string with opposite signs and cancel to first order, and the 3.0 Mohm to 4.0 Mohm ratio of the resistors sets V_OFF near 0.56 VDD. The upper diode and the source follower both have their source at V_OFF, so their body effect matches. The lvt device is used because an nfet_01v8 diode with 0.9 V of source bias leaves almost no headroom at 1.62 V and -40 C (see Driver follower headroom at ss_cold).

V_OFF at the transmit operating point of the whole switch (island bench, benches/island.sp):

| Corner | V_OFF (V) |
|---|---|
| tt | 1.015 |
| ss_hot | 0.903 |
| ss_cold | 0.934 |
| ff_hot | 1.096 |

An operating-point sweep of the driver alone in transmit, run outside CI with its own headers for each process and temperature, gave the values below. Over tt, ss and ff V_OFF spans 0.90 V to 1.14 V. The supply accounts for 0.20 V of that, because V_OFF is a fraction of VDD, and the rest is a temperature coefficient of about -0.3 mV/K, so V_OFF exceeds 1.1 V only at 1.98 V and below 27 C. The skewed processes, which are not sign-off corners here, reach 0.85 V and 1.19 V.

| Process and temperature | 1.62 V | 1.8 V | 1.98 V |
|---|---|---|---|
| tt, -40 C | 0.935 | 1.036 | 1.137 |
| tt, 27 C | 0.915 | 1.015 | 1.116 |
| tt, 85 C | 0.902 | 1.001 | 1.101 |
| ss, -40 C | 0.927 | 1.028 | 1.128 |
| ss, 27 C | 0.912 | 1.012 | 1.112 |
| ss, 85 C | 0.904 | 1.003 | 1.102 |
| ff, -40 C | 0.943 | 1.043 | 1.144 |
| ff, 27 C | 0.919 | 1.019 | 1.119 |
| ff, 85 C | 0.901 | 1.000 | 1.100 |
| sf, -40 C | 0.989 | 1.090 | 1.191 |
| sf, 85 C | 0.955 | 1.054 | 1.154 |
| fs, -40 C | 0.882 | 0.982 | 1.083 |
| fs, 85 C | 0.850 | 0.949 | 1.048 |

The driver draws 0.22 uA in transmit at tt, almost all of it in the string and the followers, against an aim of 0.1 uA. Halving it would need twice the 7 Mohm of res_high_po. It draws 0.47 uA in transmit at ff_hot, about 1 nA in receive and isolate at tt and 0.05 uA at ff_hot (driver block testbench).

With this V_OFF the p1db bench (benches/p1db.sp, from the transmit operating point) reads these largest peaks over the six TX devices:

| Corner | Gate to channel, 14 dBm (V) | Drain to source, 14 dBm (V) | Gate to channel, 17 dBm (V) | Drain to source, 17 dBm (V) |
|---|---|---|---|---|
| tt | 1.48 | 0.90 | 1.68 | 1.28 |
| ss_hot | 1.37 | 0.88 | 1.57 | 1.25 |
| ss_cold | 1.40 | 0.89 | 1.60 | 1.26 |
| ff_hot | 1.57 | 0.94 | 1.78 | 1.34 |
