# Driver antenna ratio

## Failure

Magic's antenna check (`antennacheck` after `extract all`, with the kit's Magic setup) found six violations on the
drawn macro, all in the driver and one at each permit's ramp node, the node that the MIM charges and the Schmitt
trigger's gates read. The effective ratio at the metal-4 plane was 4847 on the five ramps with a 22 um MIM and 8012
on the strong timer's 30 um MIM, against a limit of 2714. signoff runs no antenna rules, so neither its DRC nor
its LVS saw them.

## Cause

The ramp joins the MIM's top plate to the four input gates of the Schmitt trigger, and its only diffusion was the
drain of the 1 um reset nfet. Magic counts the plate's via-4 cuts on the metal-4 plane against those gates: the
two ratios are in the proportion of the cut counts, 81 on the 30 um plate to 49 on the 22 um one (8012 / 4847 =
1.65 = 81 / 49).

## Fix

Each ramp has a sky130_fd_pr__diode_pw2nd_05v5 to VSS, 0.8 x 0.8 um, drawn on the n row beside the trigger's first
input and joined to the ramp's track like a drain. The ramp only charges from VSS towards VDD, so the diode is
reverse biased. Over the driver's transient at the four corners the six ramps dip at most 5.5 mV below VSS (the
gate timer at ff_hot), far from the junction's conduction, and in held transmit they sit at VSS or VDD. The
same dips were there without the diodes, up to 3.7 mV at ff_hot.

The smallest square that clears the strong timer lies between 0.65 and 0.7 um:

| Diode side (um) | Violations | Strong timer's ratio |
|---|---|---|
| none | 6 | 8012 against 2714 |
| 0.5 | 1 | 4188 against 2826 |
| 0.65 | 1 | 3072 against 2895 |
| 0.7 | 0 | under its limit |
| 0.8 | 0 | under its limit |

The driver's rows of its own configuration moved by about 1% with the diodes:

| Row | Layout | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| V_OFF at BTX (V) | before | 1.0154 | 0.9024 | 0.9337 | 1.0961 |
| | after | 1.0154 | 0.9024 | 0.9337 | 1.0961 |
| Break-before-make gap (ns) | before | 272.1 | 357.8 | 376.1 | 203.5 |
| | after | 273.2 | 360.1 | 373.8 | 206.2 |
| Mode errors | before | 0 | 0 | 0 | 0 |
| | after | 0 | 0 | 0 | 0 |

## Check

`make antenna` runs the same check on build/gds/hurpi.gds, which holds the core and the driver, and fails unless
Magic reports no violation and no feedback area. It clears the extraction's own warnings from the feedback list
first, since `feedback count` would otherwise count them too. `make test` runs it after drawing the macro.
