# RX shunt off resistance with low resistors

## Failure

At the crossing of slow transistors with low resistors and capacitors (ss, 1.62 V, 85 C, res and cap low), the
off parallel resistance of one hurpi_rx_shunt unit at 2.45 GHz read 8.84 kohm, below the 9 kohm of the
project's row rx_shunt_off_resistance. The run is the shunt_off bench of the crossings run (Crossings, Rows),
on the netlists of the working tree at 04:22 UTC on 2026-12-24, with the unit drawn as 10 fingers of 32 um.

| Corner | Res and cap | RX Rp off (kohm) |
|---|---|---|
| tt | typical | 11.80 |
| ss_hot | high | 9.09 |
| ss_cold | high | 9.79 |
| ss at 1.62 V and 85 C | low | 8.84 |
| ff_hot | low | 15.06 |

## Cause

Slow transistors at 85 C raise the off capacitance that the gate and body networks see, and low resistors
shorten the networks by about 3% against ss_hot. The specification's corners never pair ss with low resistors,
so CI sees only the 1% margin at ss_hot. A first mend lengthened both networks from 35 to 37 um (36 to 38 kohm)
and gained only 0.6%, 8.89 kohm at the same crossing, so the networks were taken out one at a time on a copy
of that run's deck (`ngspice -b` on build/crossings/signoff/spec/shunt_off/ss_passives_low/run.sp, 38 kohm
networks).

| Change to the RX unit | RX Rp off (kohm) | RX Cp off (fF) |
|---|---|---|
| none | 8.89 | 142.2 |
| gate network ideal (1 Tohm) | 9.40 | 142.1 |
| body network ideal | 9.30 | 142.3 |
| gate and body networks ideal | 9.87 | 142.1 |
| deep n-well resistor ideal | 8.86 | 146.9 |
| networks 44 um | 9.03 | 142.2 |
| networks 48 um | 9.10 | 142.2 |

The device alone, with the kit's own gate and body resistance, gives 9.87 kohm here, so the networks must
take less than a tenth of the admittance, and that conductance falls only as their resistance rises.

## Fix

The gate and body resistors of hurpi_rx_shunt are 48 um long (49 kohm, 15.7 Mohm um), in the cell and in
tools/layout_core.py. Their time constant with the gate grows by the same 30%, which the settle and
break-before-make rows cover. The crossing's figure after the fix is in Crossings, Rows.
