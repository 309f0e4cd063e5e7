`include "disciplines.vams"

module hurpi_shunt(a, b, ctl);
    inout a, b;
    input ctl;
    electrical a, b, ctl;

    // on: ron in parallel with con
    parameter real ron = 2.4 from (0:inf);
    parameter real con = 0.0 from [0:inf);

    // off: coff with its loss as a parallel rp
    parameter real coff = 150e-15 from [0:inf);
    parameter real rp = 6.0e3 from (0:inf);

    // off-state conduction once the swing passes vknee, up to the on conductance
    parameter real vknee = 5.0 from (0:inf);
    parameter real vwidth = 0.5 from (0:inf);

    // mode, from the control voltage against ground
    parameter real vth = 0.9;
    parameter real vsoft = 0.05 from (0:inf);

    real on, conductance, capacitance, onset;

    analog begin
        on = 0.5 * (1.0 + tanh((V(ctl) - vth) / vsoft));
        onset = 0.5 * (1.0 + tanh((abs(V(a, b)) - vknee) / vwidth));

        conductance = on / ron + (1.0 - on) * (1.0 / rp + onset / ron);
        capacitance = on * con + (1.0 - on) * coff;

        I(a, b) <+ conductance * V(a, b) + ddt(capacitance * V(a, b));
    end
endmodule
