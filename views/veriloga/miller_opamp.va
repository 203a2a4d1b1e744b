// Behavioural model of the two-stage Miller op-amp, fitted to its extracted
// netlist at one corner by views/fit_model.tcl. A transconductance, whose
// current is limited separately for each edge, charges the dominant pole's
// RC node, which a second node copies with the zero added and a third
// follows through a lag. OUT follows that node through an output
// resistance, which sets a pole with the load and INN's capacitance, and the
// dominant node is clamped smoothly at the output swing.

`include "constants.vams"
`include "disciplines.vams"

module miller_opamp_va(VDD, VSS, INP, INN, OUT, IBIAS);
    inout VDD, VSS, INP, INN, OUT, IBIAS;
    electrical VDD, VSS, INP, INN, OUT, IBIAS;
    electrical dominant, zeroed, lagged;

    // Small signal: V/V, Hz, s, s, ohm, V, V above VSS
    parameter real gain = 1e3 from (1:inf);
    parameter real pole1 = 1e4 from (0:inf);
    parameter real tzero = 0 from (-1e-6:1e-6);
    parameter real tlag = 0 from [0:1e-6);
    parameter real rout = 1e3 from (0:inf);
    parameter real vos = 0;
    parameter real vout_ref = 0.4;

    // Large signal: V/s, V above VSS
    parameter real slew_rise = 1e7 from (0:inf);
    parameter real slew_fall = 1e7 from (0:inf);
    parameter real swing_lo = 0.05;
    parameter real swing_hi = 1.1;

    // Supply, bias and inputs: A, A, V, V, F, F
    parameter real iq = 1e-4 from [0:inf);
    parameter real ibias_ref = 1e-5 from (0:inf);
    parameter real vsg_bias = 0.5 from (0:inf);
    parameter real vov_bias = 0.1 from (0:inf);
    parameter real cin = 5e-14 from [0:inf);
    parameter real cdiff = 3e-13 from [0:inf);

    // The dominant node's capacitance only scales its currents and resistance
    localparam real cnode = 1e-12;
    localparam real gnode = 1e-3;
    localparam real knee = 5e-3;
    localparam real clamp_norm = 1 + 2 * ln(2) + 3 * ln(2) * ln(2);
    localparam real supply_knee = 0.1;
    localparam real gleak = 1e-12;

    real gm, rnode, isource, isink, drive, current, vnode, clamp;
    real vsg, bias_width, bias_threshold;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real cubic;
        input s;
        real s;
        begin
            cubic = s + s * s + s * s * s;
        end
    endfunction

    analog begin
        gm = `M_TWO_PI * gain * pole1 * cnode;
        rnode = gain / gm;
        isource = slew_rise * cnode;
        isink = slew_fall * cnode;

        // First stage
        drive = gm * (V(INP, INN) + vos);
        if (drive >= 0)
            current = isource * tanh(drive / isource);
        else
            current = isink * tanh(drive / isink);

        // Dominant pole, with the swing clamp. At either end of the swing
        // the clamp's incremental conductance is gm / 2, so that the DC
        // gain there has fallen to 2 as the range bench defines the swing.
        // Its cubic growth past either end holds the node close to it under
        // full drive, short of the rails, and so without windup.
        vnode = V(dominant, VSS);
        clamp = gm * knee / clamp_norm * (cubic(softplus((vnode - swing_hi) / knee))
            - cubic(softplus((swing_lo - vnode) / knee)));
        I(dominant, VSS) <+ -current + (vnode - vout_ref) / rnode + clamp;
        I(dominant, VSS) <+ ddt(cnode * vnode);

        // Zero, a signed time constant: negative for the right half-plane
        I(zeroed, VSS) <+ gnode * (V(zeroed, VSS) - vnode);
        I(zeroed, VSS) <+ ddt(-gnode * tzero * vnode);

        // Lag
        I(lagged, VSS) <+ gnode * (V(lagged, VSS) - V(zeroed, VSS));
        I(lagged, VSS) <+ ddt(gnode * tlag * V(lagged, VSS));

        // Output into the load
        I(OUT, VSS) <+ (V(OUT, VSS) - V(lagged, VSS)) / rout;

        // Inputs
        I(INP, VSS) <+ gleak * V(INP, VSS) + ddt(cin * V(INP, VSS));
        I(INN, VSS) <+ gleak * V(INN, VSS) + ddt(cin * V(INN, VSS));
        I(INP, INN) <+ ddt(cdiff * V(INP, INN));

        // Supply current, bias diode excluded
        I(VDD, VSS) <+ iq * tanh(V(VDD, VSS) / supply_knee);

        // Bias diode from VDD, square-law at its operating point and
        // exponential below it. Its value at zero is taken off, so that an
        // IBIAS left open rests at VDD.
        vsg = V(VDD, IBIAS);
        bias_width = vov_bias / 4;
        bias_threshold = vsg_bias - vov_bias;
        I(VDD, IBIAS) <+ ibias_ref * (pow(softplus((vsg - bias_threshold) / bias_width), 2)
            - pow(softplus(-bias_threshold / bias_width), 2)) / pow(softplus(vov_bias / bias_width), 2)
            + gleak * vsg;
    end
endmodule
