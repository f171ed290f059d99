// ----------------------------------------------------------------------------
// quadsplit.va  small-signal RF model of the four-way macro
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// Driver: two-port Y-parameters from rf_in to its output, each a biquad in
// the normalised frequency p = s / (2 pi fn):
//     y(p) = (b0 + b1 p + b2 p^2) / (1 + a1 p + a2 p^2)
// Divider: the feed from the driver's output to the common node, four
// branches of series L and R from the common node to the lane ports, and
// from each port a stub of series L and R (the lane strip) to the lane
// node, which carries the lane's shunt conductance and capacitance (lane
// capacitor, detector loading, wiring) and its star resistor. The star node
// has its own capacitance.
// Every element is referred to vss and the chip's ground return is not in
// the model, so a bench returns vss through it as the macro's benches do.

module quadsplit(rf_in, lane1, lane2, lane3, lane4, vss);
    inout rf_in, lane1, lane2, lane3, lane4, vss;
    electrical rf_in, lane1, lane2, lane3, lane4, vss;
    electrical out, com, cap1, cap2, cap3, cap4, star;

    // biquad states: x = V / D(p) and its normalised derivative d = p x
    electrical x11, d11, x12, d12, x21, d21, x22, d22;

    branch (out, com)    feed;
    branch (com, lane1)  branch1;
    branch (com, lane2)  branch2;
    branch (com, lane3)  branch3;
    branch (com, lane4)  branch4;
    branch (lane1, cap1) stub1;
    branch (lane2, cap2) stub2;
    branch (lane3, cap3) stub3;
    branch (lane4, cap4) stub4;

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

    // feed
    parameter real l_feed = 38e-12 from [0:inf);
    parameter real r_feed = 0.37 from [0:inf);

    // branches
    parameter real l1 = 530e-12 from (0:inf);
    parameter real l2 = 530e-12 from (0:inf);
    parameter real l3 = 530e-12 from (0:inf);
    parameter real l4 = 530e-12 from (0:inf);
    parameter real r1 = 6.0 from [0:inf);
    parameter real r2 = 6.0 from [0:inf);
    parameter real r3 = 6.0 from [0:inf);
    parameter real r4 = 6.0 from [0:inf);

    // lane stubs
    parameter real l_stub1 = 80e-12 from [0:inf);
    parameter real l_stub2 = 80e-12 from [0:inf);
    parameter real l_stub3 = 80e-12 from [0:inf);
    parameter real l_stub4 = 80e-12 from [0:inf);
    parameter real r_stub1 = 0.7 from [0:inf);
    parameter real r_stub2 = 0.7 from [0:inf);
    parameter real r_stub3 = 0.7 from [0:inf);
    parameter real r_stub4 = 0.7 from [0:inf);

    // star
    parameter real rs1 = 70 from (0:inf);
    parameter real rs2 = 70 from (0:inf);
    parameter real rs3 = 70 from (0:inf);
    parameter real rs4 = 70 from (0:inf);
    parameter real c_star = 20e-15 from [0:inf);

    // lane-node and common-node shunts
    parameter real g_lane1 = 0.6e-3;
    parameter real g_lane2 = 0.6e-3;
    parameter real g_lane3 = 0.6e-3;
    parameter real g_lane4 = 0.6e-3;
    parameter real c_lane1 = 90e-15;
    parameter real c_lane2 = 90e-15;
    parameter real c_lane3 = 90e-15;
    parameter real c_lane4 = 90e-15;
    parameter real g_com = 0;
    parameter real c_com = 295e-15;

    real tn;

    analog begin
        tn = 1 / (`M_TWO_PI * fn);

        // --------------------------------------------------------------------
        // driver
        // --------------------------------------------------------------------

        // D(p) x = V
        I(x11) <+ V(x11) + y11_a1 * V(d11) + y11_a2 * tn * ddt(V(d11)) - V(rf_in, vss);
        I(d11) <+ V(d11) - tn * ddt(V(x11));
        I(x12) <+ V(x12) + y12_a1 * V(d12) + y12_a2 * tn * ddt(V(d12)) - V(out, vss);
        I(d12) <+ V(d12) - tn * ddt(V(x12));
        I(x21) <+ V(x21) + y21_a1 * V(d21) + y21_a2 * tn * ddt(V(d21)) - V(rf_in, vss);
        I(d21) <+ V(d21) - tn * ddt(V(x21));
        I(x22) <+ V(x22) + y22_a1 * V(d22) + y22_a2 * tn * ddt(V(d22)) - V(out, vss);
        I(d22) <+ V(d22) - tn * ddt(V(x22));

        // port currents N(p) x
        I(rf_in, vss) <+ y11_b0 * V(x11) + y11_b1 * V(d11) + y11_b2 * tn * ddt(V(d11))
                       + y12_b0 * V(x12) + y12_b1 * V(d12) + y12_b2 * tn * ddt(V(d12));
        I(out, vss)   <+ y21_b0 * V(x21) + y21_b1 * V(d21) + y21_b2 * tn * ddt(V(d21))
                       + y22_b0 * V(x22) + y22_b1 * V(d22) + y22_b2 * tn * ddt(V(d22));

        // --------------------------------------------------------------------
        // divider
        // --------------------------------------------------------------------

        V(feed) <+ r_feed * I(feed) + l_feed * ddt(I(feed));
        I(com, vss) <+ g_com * V(com, vss) + c_com * ddt(V(com, vss));

        V(branch1) <+ r1 * I(branch1) + l1 * ddt(I(branch1));
        V(branch2) <+ r2 * I(branch2) + l2 * ddt(I(branch2));
        V(branch3) <+ r3 * I(branch3) + l3 * ddt(I(branch3));
        V(branch4) <+ r4 * I(branch4) + l4 * ddt(I(branch4));

        V(stub1) <+ r_stub1 * I(stub1) + l_stub1 * ddt(I(stub1));
        V(stub2) <+ r_stub2 * I(stub2) + l_stub2 * ddt(I(stub2));
        V(stub3) <+ r_stub3 * I(stub3) + l_stub3 * ddt(I(stub3));
        V(stub4) <+ r_stub4 * I(stub4) + l_stub4 * ddt(I(stub4));

        I(cap1, vss) <+ g_lane1 * V(cap1, vss) + c_lane1 * ddt(V(cap1, vss));
        I(cap2, vss) <+ g_lane2 * V(cap2, vss) + c_lane2 * ddt(V(cap2, vss));
        I(cap3, vss) <+ g_lane3 * V(cap3, vss) + c_lane3 * ddt(V(cap3, vss));
        I(cap4, vss) <+ g_lane4 * V(cap4, vss) + c_lane4 * ddt(V(cap4, vss));

        I(cap1, star) <+ V(cap1, star) / rs1;
        I(cap2, star) <+ V(cap2, star) / rs2;
        I(cap3, star) <+ V(cap3, star) / rs3;
        I(cap4, star) <+ V(cap4, star) / rs4;
        I(star, vss)  <+ c_star * ddt(V(star, vss));
    end
endmodule
