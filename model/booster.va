// ==============================================================================
// booster.va   behavioural model of the 190 GHz booster
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module booster(in_p, in_n, out_p, out_n, det_p, det_n, iref, vcc, gnd);
    inout in_p, in_n, out_p, out_n, det_p, det_n, iref, vcc, gnd;
    electrical in_p, in_n, out_p, out_n, det_p, det_n, iref, vcc, gnd;
    electrical tank1, peer1, tank2, peer2, tank3, peer3, square;

    // ------------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------------

    // ports
    parameter real z_in            = 100     from (0:inf);
    parameter real z_out           = 100     from (0:inf);
    parameter real r_common        = 10e3    from (0:inf);

    // driver section: input network, driver and interstage network
    parameter real gain1           = 2.0     from (0:inf);
    parameter real centre1         = 190e9   from (0:inf);
    parameter real q1              = 3.0     from (0:inf);
    parameter real clip1           = 0.3     from (0:inf);
    parameter real knee1           = 2.0     from [0.5:20];

    // power section: power stage and output network
    parameter real gain2           = 2.0     from (0:inf);
    parameter real centre2         = 190e9   from (0:inf);
    parameter real q2              = 3.0     from (0:inf);
    parameter real clip2           = 0.3     from (0:inf);
    parameter real knee2           = 2.0     from [0.5:20];

    // output network band shape, unity gain at its centre
    parameter real centre3         = 190e9   from (0:inf);
    parameter real q3              = 1.0     from (0:inf);

    // envelope detector, det_p - det_n = det_slope * ln(1 + mean square / det_knee^2) + det_offset
    parameter real det_slope       = 0.01    from (0:inf);
    parameter real det_knee        = 0.1     from (0:inf);
    parameter real det_offset      = 0.0;
    parameter real det_common      = 0.6;
    parameter real det_tau         = 1e-9    from (0:inf);
    parameter real det_rout        = 10e3    from (0:inf);

    // bias and supply
    parameter real iref_drop       = 0.6;
    parameter real iref_r          = 100     from (0:inf);
    parameter real supply_per_iref = 27.0    from [0:inf);

    // ------------------------------------------------------------------------------
    // Internal quantities
    // ------------------------------------------------------------------------------
    // Each resonator is a parallel RLC built from two capacitive nodes and a
    // gyrator, so that every contribution is a current: centre = g/c, Q = g*r.

    real c_node;
    real g1, g2, g3, r1, r2, r3;
    real v_in, v_out, drive1, drive2, mean_square, v_det, i_ref;

    analog function real limit;
        input x, clip, knee;
        real x, clip, knee;
        limit = x / pow(1.0 + pow(abs(x) / clip, 2.0 * knee), 0.5 / knee);
    endfunction

    analog begin
        c_node = 1e-12;
        g1 = `M_TWO_PI * centre1 * c_node;
        g2 = `M_TWO_PI * centre2 * c_node;
        g3 = `M_TWO_PI * centre3 * c_node;
        r1 = q1 / g1;
        r2 = q2 / g2;
        r3 = q3 / g3;

        // input termination
        v_in = V(in_p, in_n);
        I(in_p, in_n) <+ v_in / z_in;
        I(in_p, gnd)  <+ V(in_p, gnd) / r_common;
        I(in_n, gnd)  <+ V(in_n, gnd) / r_common;

        // driver section
        drive1 = gain1 / r1 * limit(v_in, clip1, knee1);
        I(tank1, gnd) <+ c_node * ddt(V(tank1, gnd)) + V(tank1, gnd) / r1 + g1 * V(peer1, gnd) - drive1;
        I(peer1, gnd) <+ c_node * ddt(V(peer1, gnd)) - g1 * V(tank1, gnd);

        // power section
        drive2 = gain2 / r2 * limit(V(tank1, gnd), clip2, knee2);
        I(tank2, gnd) <+ c_node * ddt(V(tank2, gnd)) + V(tank2, gnd) / r2 + g2 * V(peer2, gnd) - drive2;
        I(peer2, gnd) <+ c_node * ddt(V(peer2, gnd)) - g2 * V(tank2, gnd);

        // output network
        I(tank3, gnd) <+ c_node * ddt(V(tank3, gnd)) + V(tank3, gnd) / r3 + g3 * V(peer3, gnd) - V(tank2, gnd) / r3;
        I(peer3, gnd) <+ c_node * ddt(V(peer3, gnd)) - g3 * V(tank3, gnd);

        // output, V(tank3) across a matched load
        v_out = V(out_p, out_n);
        I(out_p, out_n) <+ (v_out - 2.0 * V(tank3, gnd)) / z_out;
        I(out_p, gnd)   <+ V(out_p, gnd) / r_common;
        I(out_n, gnd)   <+ V(out_n, gnd) / r_common;

        // detector: mean square of the output through a one-pole filter
        I(square, gnd) <+ (V(square, gnd) - v_out * v_out) + det_tau * ddt(V(square, gnd));
        mean_square = max(V(square, gnd), 0.0);
        v_det = det_slope * ln(1.0 + mean_square / (det_knee * det_knee)) + det_offset;
        I(det_p, gnd) <+ (V(det_p, gnd) - det_common - 0.5 * v_det) / (0.5 * det_rout);
        I(det_n, gnd) <+ (V(det_n, gnd) - det_common + 0.5 * v_det) / (0.5 * det_rout);

        // reference pin and supply
        i_ref = (V(vcc, iref) - iref_drop) / iref_r;
        I(vcc, iref) <+ i_ref;
        I(vcc, gnd)  <+ supply_per_iref * max(i_ref, 0.0);
    end
endmodule
