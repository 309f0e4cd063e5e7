# Well-junction series resistance

## Failure

The function bench at ss_cold crept at femtosecond steps from about 0.96 us, while the TX islands charge, and
stopped at its 15-minute limit in both CI runs of the first circuit. p1db at tt took 412 s. Simulator options
did not help (doc/notes/bench-transient-crawl.md).

## Cause

The kit's cards for sky130_fd_pr__model__parasitic__diode_pw2dn and __diode_ps2dn are level 3 diodes with
rs = 900e-12 and a model area of 1e12. The instances give their area in um2, and ngspice divides rs by it, so a
760 um2 well junction gets about 1.2e-12 ohm on an internal node, a conductance near 1e12 S beside node
admittances of 1e-4 S. Newton then stalls wherever a junction moves, and small-signal results lose digits: the
shunt_off bench read the RX unit's off parallel resistance as 12.79 kohm with the kit's cards and 13.67 kohm
without the series term, at tt, with the capacitance unchanged to five digits. The pw2dn_defet card of the same
file carries minr = 1e-3, and the kit's own ESD wrappers pass rs_int = 0, so a series term this small is not meant
to be simulated.

## Fix

tools/junction_models.py copies the two cards from the kit at build time (`make models`) into
build/models/junctions.spice as hurpi_pw2dn and hurpi_ps2dn, with the one line rs = 0 changed and every other
parameter the kit's, and signoff/hurpi.toml includes that file. The junctions moved out of the shunt units into
cells/hurpi_wells.spice, because the drawn core cannot hold them (Magic extracts no pw2dn junction). The LNA
model's ESD pair passes rs_int = 0, as the kit's ESD wrappers do.

The bench benches/blocks/junctions.sp holds each copied card against the kit's own at the well's reverse bias
(VDD): the capacitance at 2.45 GHz and the reverse current agree to the printed digits at every corner, and
four rows of signoff/hurpi.toml keep the ratios within 0.1%.

| Figure | Kit card | Own card |
|---|---|---|
| pw2dn, 760 um2, 118 um, capacitance at tt (fF) | 211.78 | 211.78 |
| ps2dn, 1892 um2, 174 um, capacitance at tt (fF) | 176.94 | 176.94 |
| pw2dn reverse current at ff_hot (pA) | 13.785 | 13.785 |
| ps2dn reverse current at ff_hot (pA) | 242.84 | 242.84 |
| function bench at ss_cold, six runs side by side (s) | over 900, stopped | 32, routed = 1 |
| p1db bench at tt (s) | 412 | 60 |

The kit-card times are those of the CI run of 9269d7f (function) and of the design review of the first circuit
(p1db, on a copy of the deck at that commit). The own-card times are `signoff sim` runs of commit 5b8c8e7 on
8 cores. At -40 C both cards read 1.62 pA, which equals 1.62 V across ngspice's default gmin of 1e-12 S, so the
junction's own reverse current is smaller than the bench can show there.
