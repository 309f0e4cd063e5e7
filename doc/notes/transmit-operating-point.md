# Transmit operating point under mismatch

## Failure

The island bench at tt with five mismatch samples read V_OFF at the transmit operating point as 0.930 V in
sample 1 and 1.015 to 1.018 V in the others, and island_ready_us as 1000 (never ready) in sample 1, because
the transient after the entry settled near 1.027 V, 97 mV from that operating point. Sample 2 read 23.3 uA
of supply current at the operating point against 0.33 uA in the others. The run was `signoff sim
signoff/hurpi.toml island --corner tt` on the working tree at 06:55 UTC on 2026-12-24 (commit 4d1d60b with
the 0.97 VDD TX gate level).

## Cause

In transmit the BTX followers both sit in weak inversion and hold BTX and the nine island nodes with
nanoamperes, so the Newton iteration of the operating point starts far from a solution. Under signoff's
ngspice settings (ngbehavior=hsa) the gmin and source stepping of sample 1 failed, and the transient op
that ngspice falls back to stopped with the islands still charging. The same deck run without signoff's
settings converged directly to 1.0125 V, so the reading depended on the solver's path, not on the circuit.

## Fix

benches/transmit_nodeset.inc starts the operating point from the transmit state: BTX and the islands at
0.56 VDD, the V_OFF string at its levels, GTX at 0 and GRX and the TX gate level at their rails. Every
testbench that starts in transmit includes it (island, island_power, p1db, glitch, share, sp_tx), and the function
testbench, which starts in isolate, includes benches/isolate_nodeset.inc. A nodeset only seeds the first
iterations, so the solution is still the circuit's own.

A first version seeded only BTX and the islands at 1 V. In the CI run of commit 0c402b0 the share testbench's
sample 4 and the function testbench's sample 1 still fell back to a transient op, which signoff noted, and
share's sample 4 read its island at 1.021 V against 1.014 to 1.016 V in the others. With the full seeds, the
island, share and function testbenches at tt with five samples, and island at ff_hot with five samples, ran
with no fallback (`signoff sim signoff/hurpi.toml BENCH --corner CORNER` on the working tree at 07:10 UTC on
2026-12-24). V_OFF read 1.0150 to 1.0178 V at tt and 1.0951 to 1.0979 V at ff_hot, island_ready_us 0.46 us
at tt, and share's islands 1.0136 to 1.0164 V.
