// ------------------------------------------------------------------
// vcsel.va   piecewise-linear VCSEL for the driver benches
// ------------------------------------------------------------------
`include "constants.vams"
`include "disciplines.vams"

module vcsel(anode, cathode);
    inout anode, cathode;
    electrical anode, cathode;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------
    parameter real vknee   = 1.45  from (0:inf);
    parameter real rs      = 1.1   from (0:inf);
    parameter real cj      = 2e-12 from [0:inf);
    parameter real vsmooth = 2e-3  from (0:inf);

    real vd, x, vexcess;

    // ------------------------------------------------------------------
    // Branch equations
    // ------------------------------------------------------------------
    analog begin
        vd = V(anode, cathode);
        x  = (vd - vknee) / vsmooth;

        // softplus knee
        // Split at the knee so that exp() only sees negative arguments. The plain
        // form overflows 1.4 V above the knee at the default width, and the boost
        // swing goes further than that.
        if (x > 0.0)
            vexcess = vd - vknee + vsmooth * ln(1.0 + exp(-x));
        else
            vexcess = vsmooth * ln(1.0 + exp(x));

        // conduction and junction charge
        I(anode, cathode) <+ vexcess / rs;
        I(anode, cathode) <+ ddt(cj * vd);
    end
endmodule
