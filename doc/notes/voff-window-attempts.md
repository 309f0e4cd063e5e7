# V_OFF window over the supply and temperature range

## Failure

tx_island_bias holds V_OFF to 0.9 to 1.1 V. The corners of CI meet it, but the crossings of the ranges do
not: an operating point of the driver in transmit (shunt_off.sp, whose voff_v is the hold level of BTX) read
0.897 V at ff, 1.62 V and 85 C and 1.131 V at ff, 1.98 V and -40 C. Over every pairing of ss, tt and ff with
1.62 V or 1.98 V and -40 C or 85 C the span was 0.897 V (ff, 1.62 V, 85 C) to 1.137 V (tt, 1.98 V, -40 C).

## Cause

V_OFF is a fraction of VDD from a res_high_po string with an nfet_01v8_lvt and a pfet_01v8 diode. The two
drops cancel over process (ss, tt and ff differ by 6 mV at most), but the fraction carries 0.20 V of the
0.36 V supply range and the string adds 33 to 36 mV when cold. A fraction r of VDD fits 0.9 to 1.1 V over
1.62 to 1.98 V only at r = 0.5556 exactly and with no other spread, so the window is 0.04 V narrower than
what the string gives.

## Attempts

Each attempt changed cells/hurpi_driver.spice in a scratch copy and ran shunt_off at the twelve pairings
above (`signoff sim` with a configuration that adds those corners, fixed seed, outside CI).

| Attempt | Change | Lowest V_OFF (V) | Highest V_OFF (V) | Span (V) |
|---|---|---|---|---|
| design as built | hold string 3.0 and 4.0 Mohm | 0.897 (ff, 1.62 V, 85 C) | 1.137 (tt, 1.98 V, -40 C) | 0.240 |
| 1a | lower hold and strong resistors 7.5% shorter | 0.880 (ff, 1.62 V, 85 C) | 1.124 (ss, 1.98 V, -40 C) | 0.244 |
| 1b | the same, 15% shorter | 0.862 | 1.111 | 0.250 |
| 1c | the same, 25% shorter (r = 0.5) | 0.834 | 1.092 | 0.258 |
| 2 | upper diode and source follower as nfet_01v8 in place of the lvt device | 0.816 (ff, 1.62 V, 85 C) | 1.074 (ss, 1.98 V, -40 C) | 0.258 |
| 3 | 30% of the lower hold resistor as three nfet_01v8 in triode (0.42 / 20 um, gate at VDD), so that the lower leg falls as VDD rises | 0.877 (ff, 1.62 V, 85 C) | 1.099 (tt, 1.98 V, -40 C) | 0.222 at tt and ff; the operating point failed at all four ss pairings |

A smaller fraction lowers the supply's share, but the diode drops then cancel less well and the span grows
(attempt 1). A regular-threshold diode raises both the process and the temperature spread (attempt 2). A
triode device in the lower leg cut the supply's share from 0.20 V to about 0.18 V, too little to close the
window, and left the ss operating point without a solution (attempt 3).

## Result

Out of reach with a level that is a fraction of VDD. Closing the window needs a reference that follows
neither the supply nor temperature to within about 40 mV, which the driver does not have. The design keeps
the string as built. The row stays on signoff/pending with its best figure, 0.897 V to 1.137 V over the
range, and the stress rows that V_OFF protects (peak gate-to-channel and drain-to-source voltage of every TX
device at 14 dBm) are met at the CI corners with 0.43 V of margin or more.

## Mismatch at the edge corners

A mismatch run of the drawn driver alone (`signoff sim signoff/hurpi_driver.toml driver_tran --corner ss_hot
--samples 40`) read V_OFF from 0.8993 to 0.9062 V at ss_hot, mean 0.9028 V and standard deviation 1.56 mV, with
two of 40 samples below 0.9 V, so the mean less three standard deviations is 0.898 V. The window leaves no
room for that spread either. The row driver_tx_island_bias_mismatch of the driver's configuration holds the mean
and three standard deviations of 30 samples to the window at ss_hot and ff_hot, and stays on signoff/pending.
Whether a few samples fall outside depends on the seeds: `signoff run` with 20 samples had none below 0.9 V.
