* written by tools/macro_wires.py from Magic's extractions build/magic/macro/hurpi.spice (top cell), build/magic/rc/hurpi_core.spice (core) and build/magic/driver/hurpi_driver.spice (driver), do not edit
.subckt hurpi_wires en tx_en gtx btx grx vss

* the top cell's own wiring, the macro's capacitance less the core's and the driver's
* between the driver's nets
c_btx_grx btx grx 23.13f
c_gtx_btx gtx btx 0.60f
c_gtx_grx gtx grx 3.61f
* the rest of each net, to vss
c_en en vss 0.00f
c_tx_en tx_en vss 0.00f
c_gtx gtx vss 17.40f
c_btx btx vss 29.55f
c_grx grx vss 38.40f
.ends hurpi_wires
