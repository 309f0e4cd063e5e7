# Driver leakage

## Failure

With every logic and output device at L = 0.15 um, the driver drew 0.69 uA in isolate, 1.08 uA in receive and 1.55 uA in transmit at ff_hot. At tt the same netlist drew 3 nA, 6 nA and 80 nA.

## Cause

Short-channel subthreshold leakage of nfet_01v8 and pfet_01v8 at L = 0.15 um rises steeply at the ff corner and 85 C. Each of the roughly 30 logic devices leaked 40 to 100 nA, and the output stages leaked more.

## Fix

Every device except the two island diodes uses L = 0.18 um. The ff_hot isolate current fell from 0.65 uA to 0.014 uA in an operating-point check, and the timing moved by less than 3 ns. The diodes stay at 0.15 um because their drop sets V_OFF.

| Corner | Isolate (uA) | Receive (uA) | Transmit (uA) |
|---|---|---|---|
| tt | 0.0001 | 0.002 | 0.075 |
| ss_hot | 0.0006 | 0.002 | 0.071 |
| ss_cold | 0.0001 | 0.002 | 0.001 |
| ff_hot | 0.014 | 0.019 | 0.38 |

Transmit current is almost all the V_OFF pull-down.

The island diodes have since been replaced by the V_OFF string (see Driver V_OFF spread), so every transistor of the driver now has L = 0.18 um or longer. The driver block testbench now reads 0.05 uA in receive and isolate at ff_hot.
