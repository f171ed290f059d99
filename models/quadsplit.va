// ----------------------------------------------------------------------------
// quadsplit.va  small-signal RF model of the four-way macro
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// Driver: two-port Y-parameters from rf_in to the common node, each a biquad
// in the normalised frequency p = s / (2 pi fn):
//     y(p) = (b0 + b1 p + b2 p^2) / (1 + a1 p + a2 p^2)
// Divider: four branches of series L and R from the common node, a star of
// four resistors with its node capacitance, and each lane's shunt
// conductance and capacitance (lane capacitor, detector loading, wiring).

module quadsplit(rf_in, lane1, lane2, lane3, lane4, vss);
    inout rf_in, lane1, lane2, lane3, lane4, vss;
    electrical rf_in, lane1, lane2, lane3, lane4, vss;
    electrical com, star;

    // biquad states: x = V / D(p) and its normalised derivative d = p x
    electrical x11, d11, x12, d12, x21, d21, x22, d22;

    branch (com, lane1) branch1;
    branch (com, lane2) branch2;
    branch (com, lane3) branch3;
    branch (com, lane4) branch4;

    // ------------------------------------------------------------------------
    // parameters
    // ------------------------------------------------------------------------

    parameter real fn = 24e9 from (0:inf);

    // input admittance
    parameter real y11_b0 = 0.02;
    parameter real y11_b1 = 0;
    parameter real y11_b2 = 0;
    parameter real y11_a1 = 0;
    parameter real y11_a2 = 0;

    // reverse transfer
    parameter real y12_b0 = 0;
    parameter real y12_b1 = 0;
    parameter real y12_b2 = 0;
    parameter real y12_a1 = 0;
    parameter real y12_a2 = 0;

    // forward transconductance
    parameter real y21_b0 = 0;
    parameter real y21_b1 = 0;
    parameter real y21_b2 = 0;
    parameter real y21_a1 = 0;
    parameter real y21_a2 = 0;

    // output admittance
    parameter real y22_b0 = 0.02;
    parameter real y22_b1 = 0;
    parameter real y22_b2 = 0;
    parameter real y22_a1 = 0;
    parameter real y22_a2 = 0;

    // branches
    parameter real l1 = 580e-12 from (0:inf);
    parameter real l2 = 580e-12 from (0:inf);
    parameter real l3 = 580e-12 from (0:inf);
    parameter real l4 = 580e-12 from (0:inf);
    parameter real r1 = 6.2 from [0:inf);
    parameter real r2 = 6.2 from [0:inf);
    parameter real r3 = 6.2 from [0:inf);
    parameter real r4 = 6.2 from [0:inf);

    // star
    parameter real rs1 = 58 from (0:inf);
    parameter real rs2 = 58 from (0:inf);
    parameter real rs3 = 58 from (0:inf);
    parameter real rs4 = 58 from (0:inf);
    parameter real c_star = 0 from [0:inf);

    // lane and common-node shunts
    parameter real g_lane1 = 0;
    parameter real g_lane2 = 0;
    parameter real g_lane3 = 0;
    parameter real g_lane4 = 0;
    parameter real c_lane1 = 0;
    parameter real c_lane2 = 0;
    parameter real c_lane3 = 0;
    parameter real c_lane4 = 0;
    parameter real g_com = 0;
    parameter real c_com = 0;

    real tn;

    analog begin
        tn = 1 / (`M_TWO_PI * fn);

        // --------------------------------------------------------------------
        // driver
        // --------------------------------------------------------------------

        // D(p) x = V
        I(x11) <+ V(x11) + y11_a1 * V(d11) + y11_a2 * tn * ddt(V(d11)) - V(rf_in, vss);
        I(d11) <+ V(d11) - tn * ddt(V(x11));
        I(x12) <+ V(x12) + y12_a1 * V(d12) + y12_a2 * tn * ddt(V(d12)) - V(com, vss);
        I(d12) <+ V(d12) - tn * ddt(V(x12));
        I(x21) <+ V(x21) + y21_a1 * V(d21) + y21_a2 * tn * ddt(V(d21)) - V(rf_in, vss);
        I(d21) <+ V(d21) - tn * ddt(V(x21));
        I(x22) <+ V(x22) + y22_a1 * V(d22) + y22_a2 * tn * ddt(V(d22)) - V(com, vss);
        I(d22) <+ V(d22) - tn * ddt(V(x22));

        // port currents N(p) x
        I(rf_in, vss) <+ y11_b0 * V(x11) + y11_b1 * V(d11) + y11_b2 * tn * ddt(V(d11))
                       + y12_b0 * V(x12) + y12_b1 * V(d12) + y12_b2 * tn * ddt(V(d12));
        I(com, vss)   <+ y21_b0 * V(x21) + y21_b1 * V(d21) + y21_b2 * tn * ddt(V(d21))
                       + y22_b0 * V(x22) + y22_b1 * V(d22) + y22_b2 * tn * ddt(V(d22));

        // --------------------------------------------------------------------
        // divider
        // --------------------------------------------------------------------

        V(branch1) <+ r1 * I(branch1) + l1 * ddt(I(branch1));
        V(branch2) <+ r2 * I(branch2) + l2 * ddt(I(branch2));
        V(branch3) <+ r3 * I(branch3) + l3 * ddt(I(branch3));
        V(branch4) <+ r4 * I(branch4) + l4 * ddt(I(branch4));

        I(lane1, star) <+ V(lane1, star) / rs1;
        I(lane2, star) <+ V(lane2, star) / rs2;
        I(lane3, star) <+ V(lane3, star) / rs3;
        I(lane4, star) <+ V(lane4, star) / rs4;
        I(star, vss)   <+ c_star * ddt(V(star, vss));

        I(lane1, vss) <+ g_lane1 * V(lane1, vss) + c_lane1 * ddt(V(lane1, vss));
        I(lane2, vss) <+ g_lane2 * V(lane2, vss) + c_lane2 * ddt(V(lane2, vss));
        I(lane3, vss) <+ g_lane3 * V(lane3, vss) + c_lane3 * ddt(V(lane3, vss));
        I(lane4, vss) <+ g_lane4 * V(lane4, vss) + c_lane4 * ddt(V(lane4, vss));
        I(com, vss)   <+ g_com * V(com, vss) + c_com * ddt(V(com, vss));
    end
endmodule
