.subckt hurpi_core_wires ant txm txp rxm rxp gtx btx grx vss

* rf nets, estimated from the floorplan
c_ant ant vss 40f
c_txm txm vss 35f
c_txp txp vss 30f
c_rxm rxm vss 35f
c_rxp rxp vss 30f

* drive nets inside the core
c_gtx gtx vss 50f
c_btx btx vss 50f
c_grx grx vss 50f
.ends hurpi_core_wires
