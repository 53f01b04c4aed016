// Both active-RC integrators of the loop filter as per-side half circuits: the input resistor into
// the virtual ground VG, Rz in series with C from VG to the output, the node capacitance cp at VG,
// and a loaded op-amp with finite DC gain, GBW, a zero and two more poles. The first integrator's
// output is the second one's source. The analog loop calls prepare once and advance every step. A step is the
// fourth-order exponential Runge-Kutta scheme of Cox and Matthews, which takes each node's own decay
// exactly.

`timescale 1ns / 1ps

module loop_filter (
    input real r_ohm [2],
    input real rz_ohm [2],
    input real c_f [2],
    input real cp_f [2],
    input real amp_gain [2],
    input real amp_gbw_hz [2],
    input real amp_zero_hz [2],
    input real amp_pole2_hz [2],
    input real amp_pole3_hz [2]
);

    localparam real TWO_PI = 6.283185307179586;

    // nodes
    localparam int VG    = 0;   // virtual ground
    localparam int VC    = 1;   // across C, positive on the Rz side
    localparam int STAGE = 2;   // op-amp first-stage output
    localparam int LAG   = 3;   // STAGE through the second pole, less STAGE
    localparam int LAG2  = 4;   // STAGE through the second and third poles, less STAGE

    // The poles and a VG with small cp decay far within a step, where explicit RK4 is unstable.
    // The pole nodes are carried as their lag behind the first stage, so that they are driven by
    // that slow stage and not by a pole frequency times it; against the output itself as the node
    // this is a hundred times more accurate at 2 GHz. The op-amp's own loop stays explicit, so the
    // top refuses a GBW above 2 / (2 pi step).
    //
    // The zero takes no node. With Y2 = STAGE + LAG2 at the third pole's output and Y1 = STAGE + LAG
    // at its input, Y1 (1 + s/wz) / (1 + s/wp3) = Y2 + (wp3/wz) (Y1 - Y2), which is a weighted sum.

    // Every node holds both integrators, [0] the first and [1] the second. The two then go through
    // the same arithmetic side by side, which the compiler turns into paired (SIMD) operations.
    typedef real pair_t [2];
    typedef pair_t nodes_t [5];

    nodes_t node;
    nodes_t step_decay;
    nodes_t half_step_decay;
    nodes_t half_step_weight;
    nodes_t start_weight;
    nodes_t middle_weight;
    nodes_t end_weight;

    // reciprocals, to keep divisions out of the step
    pair_t input_siemens;
    pair_t zero_siemens;
    pair_t per_cp_f;
    pair_t per_c_f;
    pair_t per_gain;
    pair_t unity_rad_s;
    pair_t pole3_rad_s;
    pair_t zero_weight;

    // node equations less each node's own decay, which the scheme takes exactly
    function automatic void rest(input nodes_t at, input real sense_v, input real injected_a, output nodes_t rate);
        pair_t out_v;
        pair_t source_v;
        pair_t injection_a;
        foreach (out_v[i])
            out_v[i] = at[STAGE][i] + at[LAG2][i] + zero_weight[i] * (at[LAG][i] - at[LAG2][i]);
        source_v    = '{sense_v, out_v[0]};
        injection_a = '{injected_a, 0.0};
        foreach (out_v[i]) begin
            rate[VG][i]    = (source_v[i] * input_siemens[i] + injection_a[i] + (at[VC][i] + out_v[i]) * zero_siemens[i])
                           * per_cp_f[i];
            rate[VC][i]    = (at[VG][i] - out_v[i]) * zero_siemens[i] * per_c_f[i];
            rate[STAGE][i] = -unity_rad_s[i] * at[VG][i];
            rate[LAG][i]   = unity_rad_s[i] * (at[VG][i] + at[STAGE][i] * per_gain[i]);
            rate[LAG2][i]  = rate[LAG][i] + pole3_rad_s[i] * at[LAG][i];
        end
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
        nodes_t decay_rate;

        for (int i = 0; i < 2; i++) begin
            input_siemens[i] = 1.0 / r_ohm[i];
            zero_siemens[i]  = 1.0 / rz_ohm[i];
            per_cp_f[i]      = 1.0 / cp_f[i];
            per_c_f[i]       = 1.0 / c_f[i];
            per_gain[i]      = 1.0 / amp_gain[i];
            unity_rad_s[i]   = TWO_PI * amp_gbw_hz[i];
            pole3_rad_s[i]   = TWO_PI * amp_pole3_hz[i];
            zero_weight[i]   = amp_pole3_hz[i] / amp_zero_hz[i];

            // each node's own decay
            decay_rate[VG][i]    = (input_siemens[i] + zero_siemens[i]) * per_cp_f[i];
            decay_rate[VC][i]    = zero_siemens[i] * per_c_f[i];
            decay_rate[STAGE][i] = unity_rad_s[i] * per_gain[i];
            decay_rate[LAG][i]   = TWO_PI * amp_pole2_hz[i];
            decay_rate[LAG2][i]  = pole3_rad_s[i];
        end

        // weights of the scheme
        foreach (node[k, i]) begin
            real z;
            z = -decay_rate[k][i] * step_s;
            node[k][i]             = 0.0;
            step_decay[k][i]       = $exp(z);
            half_step_decay[k][i]  = $exp(z / 2.0);
            half_step_weight[k][i] = step_s / 2.0 * phi(1, z / 2.0);
            start_weight[k][i]     = step_s * (phi(1, z) - 3.0 * phi(2, z) + 4.0 * phi(3, z));
            middle_weight[k][i]    = 2.0 * step_s * (phi(2, z) - 2.0 * phi(3, z));
            end_weight[k][i]       = step_s * (4.0 * phi(3, z) - phi(2, z));
        end
    endfunction

    // The sense voltage comes at the step's start, middle (twice) and end; the second integrator
    // takes the first one's output at the same four points.
    function automatic void advance(input real sense_v [4], input real injected_a);
        nodes_t start_rest;
        nodes_t first_middle;
        nodes_t first_middle_rest;
        nodes_t second_middle;
        nodes_t second_middle_rest;
        nodes_t end_guess;
        nodes_t end_rest;

        rest(node, sense_v[0], injected_a, start_rest);
        foreach (node[k, i])
            first_middle[k][i] = half_step_decay[k][i] * node[k][i] + half_step_weight[k][i] * start_rest[k][i];
        rest(first_middle, sense_v[1], injected_a, first_middle_rest);
        foreach (node[k, i])
            second_middle[k][i] = half_step_decay[k][i] * node[k][i]
                                + half_step_weight[k][i] * first_middle_rest[k][i];
        rest(second_middle, sense_v[2], injected_a, second_middle_rest);
        foreach (node[k, i])
            end_guess[k][i] = half_step_decay[k][i] * first_middle[k][i]
                            + half_step_weight[k][i] * (2.0 * second_middle_rest[k][i] - start_rest[k][i]);
        rest(end_guess, sense_v[3], injected_a, end_rest);

        foreach (node[k, i])
            node[k][i] = step_decay[k][i] * node[k][i] + start_weight[k][i] * start_rest[k][i]
                       + middle_weight[k][i] * (first_middle_rest[k][i] + second_middle_rest[k][i])
                       + end_weight[k][i] * end_rest[k][i];
    endfunction

    // divergence check, once a clock edge
    function automatic void check();
        foreach (node[k, i])
            if (!(node[k][i] < 1.0e3 && node[k][i] > -1.0e3))
                $fatal(1, "model: integrator%0d node %0d left +-1 kV (%g V): too few steps a clock?", i + 1, k,
                       node[k][i]);
    endfunction

    // output of integrator i, per side
    function automatic real output_v(bit i);
        return node[STAGE][i] + node[LAG2][i] + zero_weight[i] * (node[LAG][i] - node[LAG2][i]);
    endfunction

endmodule
