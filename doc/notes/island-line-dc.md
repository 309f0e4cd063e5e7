# RF line DC level while the islands move

## Failure

With the island precharge in place but the islands still grounded at the RX release, the function bench at ff_hot read the RF line DC level in receive at -300 mV, 400 ns after the switch from transmit (39.8 mV in the CI run of commit 36bb121). The island bench, stepping from receive into transmit, read a peak line excursion of 186 mV at ff_hot 5 ns after the TX_EN edge.

## Cause

The RF pins are AC-coupled, and in receive the line's only DC path is the 50 kohm xr_line at the antenna node. Each d1 island couples to the line through its 32.7 pF DC block, so when the three d1 islands moved by about 1 V with the RX shunts off, the line followed and then returned through 50 kohm over microseconds. The islands were grounded at the same instant as the RX release, and the precharge started as soon as GRX rose, before the RX shunt gates were up. The old bias charged the islands too slowly to show this.

## Fix

Both island moves now happen while the RX shunts are on, since the on RX shunts hold the line at 0 V DC. The precharge waits one permit delay after GRX rises, and the RX release waits one permit delay after BTX is grounded. With the 8 um BTX ground of the first cut the function bench still read -12 mV at tt and -24 mV at ss_hot, which fits islands not yet fully down at the RX release (a time constant of about 30 ns against a delay of about 110 ns). The ground is now 32 um wide.

| Corner | Line DC in receive, function bench (mV) | Peak line excursion, island bench (mV) |
|---|---|---|
| tt | -1.4 | 45 |
| ss_hot | -1.4 | 32 |
| ss_cold | -1.4 | 39 |
| ff_hot | -1.5 | 23 |

The function bench reads the line 400 ns after the switch from transmit to receive, and the island bench reads the largest excursion of the antenna node from receive into transmit.
