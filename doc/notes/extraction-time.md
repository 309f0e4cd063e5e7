# Transient time on the extracted core

## Failure

Magic writes one device per gate stripe. With the first sizes (100 fingers a TX device, 50 an RX device), the
p1db bench on the extracted core had not finished after 17.5 minutes at tt, against 135 s on the schematic
(`signoff sim`, 8 cores shared with other runs).

## Cause

Each finger becomes a BSIM4 instance with the kit's own body-resistor network, so the 9 schematic devices became
750 instances, each with internal nodes that every time step solves.

## Fix

The devices keep their widths and are drawn with fewer, wider fingers: 16 a TX device and 10 an RX device. The
finger count is bounded below by the off-capacitance rows (doc/notes/shunt-off-capacitance-ff-hot.md), so it is
not chosen for time alone. Measured at tt on the same loaded machine:

| Fingers, TX / RX | p1db | settle (the 1.05 us version) |
|---|---|---|
| schematic | 135 s | 354 s |
| 100 / 50 | over 17.5 min, stopped | not run |
| 20 / 10 | 228 s | over 12 min, stopped |
| 16 / 10 | 200 s | over 12 min, about half done |
| 4 / 4 | not run | about 9.5 min |

The settle bench's limit is raised to the time it takes on the extracted core, and CI prints its own duration.

## Later

The fingers were drawn long to keep this count down, and their straps then cost more than their channel
(doc/notes/finger-straps.md). The devices are now drawn with 100 and 50 fingers again, and `make core` merges
each device's fingers in the capacitance-only netlist that the transients simulate, so those benches see 12
shunt instances. The resistance extraction keeps every finger and runs only small-signal testbenches.
