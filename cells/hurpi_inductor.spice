.subckt hurpi_inductor a b l=1n

* lumped off-chip model, q = 10 at 2.45 ghz
l1 a mid {l}
r1 mid b {2*3.14159265*2.45e9*l/10}
.ends hurpi_inductor
