# Block transient integration

The off-state transient of hurpi_tx_shunt at 17 dBm is not stable against the time step and the integration method. With 1.2 times the incident swing at tt, the peak forward bias of the upper body junction reads -0.27 V at a maximum step of 10 ps, 0.70 V at 5 ps and 0.76 V at 2 ps (trapezoidal). A trapezoidal run with a 4 ps step stopped with "timestep too small" at the RF node.

The step also changes the DC level of the floating bodies, which have only their 18 kohm resistors to ground. Over 100 ns at 17 dBm with the incident swing, the trapezoidal method at 2 ps runs both bodies negative to several volts before it stops with "timestep too small", while the Gear method lets the upper body drift to about +0.4 V. The diodes and resistors can only pull a body towards ground or below it, so the direction depending on the method points to a numerical charge error in the model's junction and body network rather than to a circuit effect. GIDL is the remaining physical candidate for a positive drift.

The block bench uses the Gear method, a 5 ps maximum step and a 60 ns run, and its 17 dBm figures (above all those with 1.2 times the swing) are to be read with this note. The whole-switch P1dB bench must show that the body levels settle before its 17 dBm result is trusted.
