// PONAR main loop, small-signal: the third-order loop of the adaptively biased LDO with SMCANR
// (Han, Burger and Huang, Section II, Fig. 2 and equations 1 to 7), with the feedback divider and a
// supply path. Every node voltage is a deviation from the regulator's operating point.

`include "constants.vams"
`include "disciplines.vams"

module ponar_loop(vin, vout, fb_div, fb_amp);
    inout vin, vout, fb_div, fb_amp;
    electrical vin, vout, fb_div, fb_amp;
    electrical gate, mid, lag;

    // error amplifier (first-order OTA) and the adaptive loop
    parameter real gm1 = 300e-6 from (0:inf);
    parameter real fa = 50e6 from (0:inf);
    parameter real ro3 = 1e6 from (0:inf);
    parameter real cab = 2e-12 from [0:inf);
    parameter real k = 1.0 from (-inf:inf) exclude 0;

    // pass device
    parameter real gmp = 0.1 from (0:inf);
    parameter real ro = 5e3 from (0:inf);
    parameter real cgd = 0 from [0:inf);

    // SMCANR network and load
    parameter real rm = 1e3 from (0:inf);
    parameter real cm = 3e-12 from (0:inf);
    parameter real cl = 100e-12 from (0:inf);

    // beta: divider with feed-forward capacitor, and the pair's input
    parameter real rf1 = 90e3 from (0:inf);
    parameter real rf2 = 30e3 from (0:inf);
    parameter real cf = 20e-12 from [0:inf);
    parameter real cdiv = 0 from [0:inf);
    parameter real cin = 0 from [0:inf);

    real gmab;

    analog begin
        // the adaptive loop's current into V_AB, a negative conductance, so that ro3 becomes ro3*K
        gmab = (1.0 - 1.0 / k) / ro3;

        // first stage: the OTA drives V_AB, whose resistance and capacitance return to vin
        // Its mirror poles are lumped into one pole at fa, which the paper's first-order OTA leaves out.
        I(lag) <+ V(lag) - V(fb_amp) + ddt(V(lag)) / (2 * `M_PI * fa);
        I(gate) <+ -gm1 * V(lag);
        I(vin, gate) <+ V(vin, gate) / ro3 - gmab * V(vin, gate);
        I(vin, gate) <+ cab * ddt(V(vin, gate));

        // pass device into Ro and CL
        I(vin, vout) <+ gmp * V(vin, gate) + V(vin, vout) / ro;
        I(gate, vout) <+ cgd * ddt(V(gate, vout));
        I(vout) <+ cl * ddt(V(vout));

        // CM in series with R'M, the nulling resistor RM in parallel with TM
        I(gate, mid) <+ cm * ddt(V(gate, mid));
        I(mid, vout) <+ V(mid, vout) / rm;

        // feedback divider and the amplifier's input
        I(vout, fb_div) <+ V(vout, fb_div) / rf1 + cf * ddt(V(vout, fb_div));
        I(fb_div) <+ V(fb_div) / rf2 + cdiv * ddt(V(fb_div));
        I(fb_amp) <+ cin * ddt(V(fb_amp));
    end
endmodule
