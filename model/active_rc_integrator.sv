// One active-RC integrator of the loop filter as a per-side half circuit: the input resistor into
// the virtual ground VG, Rz in series with C from VG to the output, the node capacitance cp at VG,
// and a loaded op-amp with finite DC gain, GBW and a second pole. The analog loop calls prepare
// once and advance every step. A step is the fourth-order exponential Runge-Kutta scheme of Cox and
// Matthews, which takes each node's own decay exactly.

`timescale 1ns / 1ps

module active_rc_integrator (
    input real r_ohm,
    input real rz_ohm,
    input real c_f,
    input real cp_f,
    input real amp_gain,
    input real amp_gbw_hz,
    input real amp_pole_hz
);

    localparam real TWO_PI = 6.283185307179586;

    // nodes
    localparam int VG    = 0;   // virtual ground
    localparam int VC    = 1;   // across C, positive on the Rz side
    localparam int STAGE = 2;   // op-amp first-stage output
    localparam int LAG   = 3;   // output less STAGE, across the second pole

    // The second pole and a VG with small cp decay far within a step, where explicit RK4 is
    // unstable. The output is carried as its lag behind the first stage, so that the pole's node is
    // driven by that slow stage and not by the pole frequency times it; against the output itself as
    // the node this is a hundred times more accurate at 2 GHz. The op-amp's own loop stays explicit,
    // so the top refuses a GBW above 2 / (2 pi step).

    typedef real nodes_t [4];

    nodes_t node;
    nodes_t decay_rate;
    nodes_t step_decay;
    nodes_t half_step_decay;
    nodes_t half_step_weight;
    nodes_t start_weight;
    nodes_t middle_weight;
    nodes_t end_weight;

    // reciprocals, to keep divisions out of the step
    real input_siemens;
    real zero_siemens;
    real per_cp_f;
    real per_c_f;
    real per_gain;
    real unity_rad_s;
    real pole_rad_s;

    // node equations
    function automatic void slope(input nodes_t at, input real source_v, input real injected_a,
                                  output nodes_t rate);
        real out_v;
        real input_a;
        real zero_a;
        out_v       = at[STAGE] + at[LAG];
        input_a     = (source_v - at[VG]) * input_siemens;
        zero_a      = (at[VG] - at[VC] - out_v) * zero_siemens;
        rate[VG]    = (input_a + injected_a - zero_a) * per_cp_f;
        rate[VC]    = zero_a * per_c_f;
        rate[STAGE] = -unity_rad_s * (at[VG] + at[STAGE] * per_gain);
        rate[LAG]   = -pole_rad_s * at[LAG] - rate[STAGE];
    endfunction

    // slope less the node's own decay
    function automatic void rest(input nodes_t at, input real source_v, input real injected_a,
                                 output nodes_t rate);
        slope(at, source_v, injected_a, rate);
        for (int k = 0; k < 4; k++)
            rate[k] += decay_rate[k] * at[k];
    endfunction

    // sum over n of z^n / (n + order)!
    function automatic real phi(int order, real z);
        /*verilator no_inline_task*/
        real value;
        real term;
        int n;
        if (z > -1.0) begin
            term = order == 1 ? 1.0 : order == 2 ? 0.5 : 1.0 / 6.0;
            value = term;
            n = 0;
            while (term > 1.0e-20 || term < -1.0e-20) begin
                n++;
                term *= z / (n + order);
                value += term;
            end
            return value;
        end
        value = ($exp(z) - 1.0) / z;
        if (order >= 2)
            value = (value - 1.0) / z;
        if (order >= 3)
            value = (value - 0.5) / z;
        return value;
    endfunction

    function automatic void prepare(real step_s);
        input_siemens = 1.0 / r_ohm;
        zero_siemens  = 1.0 / rz_ohm;
        per_cp_f      = 1.0 / cp_f;
        per_c_f       = 1.0 / c_f;
        per_gain      = 1.0 / amp_gain;
        unity_rad_s   = TWO_PI * amp_gbw_hz;
        pole_rad_s    = TWO_PI * amp_pole_hz;

        // each node's own decay
        decay_rate[VG]    = (input_siemens + zero_siemens) * per_cp_f;
        decay_rate[VC]    = zero_siemens * per_c_f;
        decay_rate[STAGE] = unity_rad_s * per_gain;
        decay_rate[LAG]   = pole_rad_s;

        // weights of the scheme
        for (int k = 0; k < 4; k++) begin
            real z;
            z = -decay_rate[k] * step_s;
            node[k]             = 0.0;
            step_decay[k]       = $exp(z);
            half_step_decay[k]  = $exp(z / 2.0);
            half_step_weight[k] = step_s / 2.0 * phi(1, z / 2.0);
            start_weight[k]     = step_s * (phi(1, z) - 3.0 * phi(2, z) + 4.0 * phi(3, z));
            middle_weight[k]    = 2.0 * step_s * (phi(2, z) - 2.0 * phi(3, z));
            end_weight[k]       = step_s * (4.0 * phi(3, z) - phi(2, z));
        end
    endfunction

    // The source comes at the step's start, middle (twice) and end, and the output at the same four
    // points drives the integrator that follows.
    function automatic void advance(input nodes_t source_v, input real injected_a, output nodes_t out_stages_v);
        nodes_t start_rest;
        nodes_t first_middle;
        nodes_t first_middle_rest;
        nodes_t second_middle;
        nodes_t second_middle_rest;
        nodes_t end_guess;
        nodes_t end_rest;

        rest(node, source_v[0], injected_a, start_rest);
        for (int k = 0; k < 4; k++)
            first_middle[k] = half_step_decay[k] * node[k] + half_step_weight[k] * start_rest[k];
        rest(first_middle, source_v[1], injected_a, first_middle_rest);
        for (int k = 0; k < 4; k++)
            second_middle[k] = half_step_decay[k] * node[k] + half_step_weight[k] * first_middle_rest[k];
        rest(second_middle, source_v[2], injected_a, second_middle_rest);
        for (int k = 0; k < 4; k++)
            end_guess[k] = half_step_decay[k] * first_middle[k]
                         + half_step_weight[k] * (2.0 * second_middle_rest[k] - start_rest[k]);
        rest(end_guess, source_v[3], injected_a, end_rest);

        out_stages_v = '{node[STAGE] + node[LAG], first_middle[STAGE] + first_middle[LAG],
                         second_middle[STAGE] + second_middle[LAG], end_guess[STAGE] + end_guess[LAG]};
        for (int k = 0; k < 4; k++) begin
            node[k] = step_decay[k] * node[k] + start_weight[k] * start_rest[k]
                    + middle_weight[k] * (first_middle_rest[k] + second_middle_rest[k])
                    + end_weight[k] * end_rest[k];
            // divergence check
            if (!(node[k] < 1.0e3 && node[k] > -1.0e3))
                $fatal(1, "model: integrator node %0d left +-1 kV (%g V): too few steps a clock?", k, node[k]);
        end
    endfunction

    function automatic real output_v();
        return node[STAGE] + node[LAG];
    endfunction

endmodule
