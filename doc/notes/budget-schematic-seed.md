# Operating point of the budget's schematic switch

## Failure

`make budget`, which runs the budget testbench on the schematic core at tt and ss_hot, stopped at tt on the
redrawn units (100 and 50 fingers a device): the sp_tx run of the whole switch fell back to a transient
operating point after gmin and source stepping failed, and the testbench fails on such a fallback.

## Cause

The testbench dropped the transmit operating-point seed for a schematic core, because the seed names the flat
nodes of the extraction (xcore.xs_t1a_d1), which the schematic holds inside its units (xcore.xs_t1a.d1).
Without a seed the islands, which hang on nanoampere followers, had no starting point.

## Fix

tools/budget_runs.py rewrites the seed's island nodes to the schematic's names and keeps it. The schematic run
at tt then finds its operating point directly, with the budget and Pi agreement at 0.005 dB.
