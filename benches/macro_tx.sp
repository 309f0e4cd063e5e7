hurpi macro_tx: drawn macro in transmit mode, s-parameters with ideal ports, lumped inductors and ideal mode inputs
.include $ROOT/cells/hurpi_inductor.spice

* macro and the off-core inductors
* the well junctions are magic's own linear well capacitors, because hurpi_wells can't reach the body and well
* nets inside the macro. they read less tx loss than hurpi_wells on the core, so this row is not the core's
xdut ant txm tx rxm rx en tx_en vdd 0 hurpi
xlt1 ant txm hurpi_inductor l=3.2n
xlt2 txm tx hurpi_inductor l=2.4n
xlr1 ant rxm hurpi_inductor l=3.1n
xlr2 rxm rx hurpi_inductor l=2.0n

* ports 1 ant, 2 tx, 3 rx
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

* supply and mode pins, transmit
vdd vdd 0 {vdd}
ven en 0 {vdd}
vtx_en tx_en 0 {vdd}

.control
set num_threads=1
sp lin 31 2.3e9 2.6e9
.include $ROOT/benches/write_s3p.inc
.endc
.end
