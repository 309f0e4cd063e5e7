# TX DC block size

Sixteen 30 x 30 um cap_mim_m3_1 squares per block (29 pF) meet the 5 ohm limit on the on-state reactance of both blocks at tt (4.45 ohm), but not at ff_hot, where cap low gives 5.03 ohm.

Each block now has eighteen squares (32.7 pF at nominal), so the on-state reactance of the unit is 3.95 ohm at tt and 4.46 ohm at ff_hot.
