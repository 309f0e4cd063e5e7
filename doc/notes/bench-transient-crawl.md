# Transients that crawl

## Failure

One of the five mismatch samples of the function bench at tt, and the function bench at ss_cold, had not
finished after 10 and 17 minutes of CPU, where the other samples took under a minute. A copy of the sample's
deck, run with the same .spiceinit as signoff (ngbehavior=hsa), crept at steps of about 10 fs from 2.074 us,
34 ns after the antenna burst in receive mode.

## Cause

Not found in full. The step collapse needs the kit's diodes: the same deck finished in about a minute with
either the LNA model's ESD pair or the shunts' deep n-well diodes taken out, and it finished in default
compatibility mode. Both diode models print "IKR too small - model effect disabled". The Gear method did not
help and crept from 251 ns.

## Fix

Every simulation gets `.option rshunt=1e12` from the [spice] table of signoff/hurpi.toml. The copy of the
stuck sample then finished in about a minute with routed = 1. The shunts leak 1.8 pA a node at most at 1.8 V,
under 1 nA in all, which the supply-current row can carry.
