# Model on capacitance below zero

## Failure

The model testbench fitted the TX elements' on capacitance at -584 fF (ss_hot) to -2290 fF (ff_hot), from
the node admittance with the unit on, less the model's own DC blocks. A copy of the model's swept-power deck
switched to receive mode, with 0 dBm at the antenna, stopped at 0.26 ns with "Timestep too small". The same
deck with the TX on capacitance set to 0 ran its 20 ns. The testbench ran transients of the model in
transmit mode only, where the TX elements are off, so no row saw it.

## Cause

A conductance in parallel with a negative capacitance has a pole in the right half plane. The negative
value is a small series reactance of the TX unit (about +0.2 ohm at tt) beyond the kit blocks that the model
keeps, read in parallel form.

## Fix

The fit holds the on capacitance at 0 or above, the Verilog-A parameter takes only such values, and the
fitted value is printed beside it (tx_far_con_fitted_ff). The model testbench runs a 20 ns receive-mode
transient at every corner, which must reach its end (model_rx_transient_ns). With the capacitance held at 0,
the model's RX loss differs from the transistors' by 0.003 to 0.010 dB, which the row model_rx_agreement
holds to 0.1 dB (CI run of 3c2f11f).
