# Budget bias line and resistor orientation

## Failure

The budget testbench opened the bias networks with a choke on each res_high_po's first terminal. In the
extracted core Magic writes 10 of the 34 resistors bias side first (all eight of unit t1b, and the well and
body resistors of r1a), so those resistors stayed on their RF node through the choke-free end. Their end
capacitance and its loss remained, and the leftover conductance at TXM was 23.0 uS from t1b against 4.9 uS
from the identical t1a. At tt the Coff line read 0.0085 dB, against 0.0037 dB with the chokes placed
consistently.

## Cause

Which terminal comes first in an extracted device line is not fixed, so the RF end has to be found by net.

## Fix

The choke goes on the terminal that is not a bias net (gtx, btx, grx, vdd, vss or a unit's g and b), and a
resistor with no single such end fails the run. The bias line takes only the conductance that each node
loses in the choked run, because the choke also moves the resistor's end capacitance off the node. The Coff
line now reads 0.003 to 0.005 dB over the corners (CI run of 3c2f11f, doc/error_budget.rst).
