* written by tools/macro_wires.py from Magic's extractions build/magic/macro/hurpi.spice (top cell), build/magic/rc/hurpi_core.spice (core) and build/magic/driver/hurpi_driver.spice (driver), do not edit
.subckt hurpi_wires en tx_en gtx btx grx vss

* the top cell's own wiring, its total on each net less the core's and the driver's, lumped to vss
c_en en vss 0.00f
c_tx_en tx_en vss 0.00f
c_gtx gtx vss 21.61f
c_btx btx vss 53.28f
c_grx grx vss 65.13f
.ends hurpi_wires
