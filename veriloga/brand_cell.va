// ----------------------------------------------------------------------------
// brand_cell.va    Gain cell, small signal with weak nonlinearity
// ----------------------------------------------------------------------------
// Voltages are changes from the cell's bias point, which the model does not
// carry. Its base sits at the emitter's DC level, and vce is the bias
// point's collector-emitter voltage, so that neither the output conductance
// nor the change of Cmu acts at the bias point.
`include "constants.vams"
`include "disciplines.vams"

module brand_cell(b, c, e, s);
    inout b, c, e, s;
    electrical b, c, e, s;
    electrical bi, x, bp, cp;

    // Input
    (* type="instance" *) parameter real rb   = 5.0     from (0:inf);
    (* type="instance" *) parameter real rpi  = 1.0e3   from (0:inf);
    (* type="instance" *) parameter real gpi2 = 0.0;
    (* type="instance" *) parameter real gpi3 = 0.0;
    (* type="instance" *) parameter real cpi  = 100e-15 from [0:inf);
    (* type="instance" *) parameter real tauf = 0.0     from [0:inf);
    (* type="instance" *) parameter real cin  = 0.0     from [0:inf);
    (* type="instance" *) parameter real rin  = 0.0     from [0:inf);
    (* type="instance" *) parameter real lin  = 0.0     from [0:inf);

    // Transconductance
    (* type="instance" *) parameter real gm   = 0.1     from [0:inf);
    (* type="instance" *) parameter real gm2  = 0.0;
    (* type="instance" *) parameter real gm3  = 0.0;
    (* type="instance" *) parameter real tau  = 0.0     from [0:inf);

    // Feedback and output
    (* type="instance" *) parameter real cmu  = 20e-15  from [0:inf);
    (* type="instance" *) parameter real cmu1 = 0.0;
    (* type="instance" *) parameter real go   = 1.0e-3  from [0:inf);
    (* type="instance" *) parameter real co   = 0.0     from [0:inf);
    (* type="instance" *) parameter real ro   = 0.0     from [0:inf);
    (* type="instance" *) parameter real lo   = 0.0     from [0:inf);
    (* type="instance" *) parameter real vce  = 0.0;

    real v, u, lagged, current;

    analog begin
        v = V(bi, e);
        u = V(bi, c) + vce;

        // Base resistance
        I(b, bi) <+ V(b, bi) / rb;

        // Base current
        I(bi, e) <+ v / rpi + gpi2 * v * v + gpi3 * v * v * v;

        // Base charge: tauf times the collector current before the excess
        // phase, and the rest of cpi
        current = gm * v + gm2 * v * v + gm3 * v * v * v;
        I(bi, e) <+ ddt(tauf * current + (cpi - tauf * gm) * v);

        // Excess phase: x follows the internal base-emitter voltage through
        // a first-order lag. Its unit conductance to ground loads no node.
        I(x) <+ V(x) - v;
        I(x) <+ tau * ddt(V(x));
        lagged = V(x);

        // Collector current
        I(c, e) <+ gm * lagged + gm2 * lagged * lagged + gm3 * lagged * lagged * lagged;
        I(c, e) <+ go * (V(c, e) - vce);

        // Feedback: cmu at the bias point, rising by cmu1 a volt of vbc
        I(bi, c) <+ ddt(cmu * u + 0.5 * cmu1 * u * u);

        // Pads, each plate behind its feed
        V(b, bp) <+ rin * I(b, bp) + lin * ddt(I(b, bp));
        I(bp, s) <+ cin * ddt(V(bp, s));
        V(c, cp) <+ ro * I(c, cp) + lo * ddt(I(c, cp));
        I(cp, s) <+ co * ddt(V(cp, s));
    end
endmodule
