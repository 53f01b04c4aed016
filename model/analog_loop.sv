// Analog part of the loop per side: sense current and noise into both integrators. Each tick marks
// a clock edge, and the loop integrates up to it in whole steps with the DAC current as it stood.

`timescale 1ns / 1ps

module analog_loop (
    input  logic        tick,
    input  logic        rst_n,
    input  int          segment_steps,
    input  real         step_s,
    input  model_parameters::parameter_set_t settings,
    input  real         input_dc_a,
    input  real         input_amplitude_a,
    input  longint      input_cycles,
    input  longint      record_points,
    input  longint      settle_clocks,
    input  int          steps,
    input  real         noise_sigma_a,
    input  logic [63:0] noise_seed,
    input  real         dac_a,
    output real         v2
);

    sense_source source (
        .dc_a          (input_dc_a),
        .amplitude_a   (input_amplitude_a),
        .cycles        (input_cycles),
        .record_points (record_points),
        .settle_clocks (settle_clocks),
        .steps         (steps),
        .noise_sigma_a (noise_sigma_a),
        .noise_seed    (noise_seed)
    );

    // Per side the termination and its current are a source of I R_T / 2 behind R_T / 2.
    active_rc_integrator integrator1 (
        .r_ohm       (settings.termination_ohm / 2.0 + settings.r1_ohm),
        .rz_ohm      (settings.rz1_ohm),
        .c_f         (settings.c1_f),
        .cp_f        (settings.cp1_f),
        .amp_gain    (settings.amp1_gain),
        .amp_gbw_hz  (settings.amp1_gbw_hz),
        .amp_pole_hz (settings.amp1_pole_hz)
    );

    active_rc_integrator integrator2 (
        .r_ohm       (settings.r2_ohm),
        .rz_ohm      (settings.rz2_ohm),
        .c_f         (settings.c2_f),
        .cp_f        (settings.cp2_f),
        .amp_gain    (settings.amp2_gain),
        .amp_gbw_hz  (settings.amp2_gbw_hz),
        .amp_pole_hz (settings.amp2_pole_hz)
    );

    always @(posedge tick or negedge rst_n) begin
        if (!rst_n) begin
            source.start();
            integrator1.prepare(step_s);
            integrator2.prepare(step_s);
            v2 <= 0.0;
        end else begin
            real sense_start_a, sense_middle_a, sense_end_a;
            real sense_v [4];
            real v1_stages [4];
            // unused: nothing follows integrator2
            /* verilator lint_off UNUSEDSIGNAL */
            real v2_stages [4];
            /* verilator lint_on UNUSEDSIGNAL */
            for (int step = 0; step < segment_steps; step++) begin
                source.next_step(sense_start_a, sense_middle_a, sense_end_a);
                sense_v = '{sense_start_a, sense_middle_a, sense_middle_a, sense_end_a};
                foreach (sense_v[k])
                    sense_v[k] *= settings.termination_ohm / 2.0;
                integrator1.advance(sense_v, -dac_a, v1_stages);
                integrator2.advance(v1_stages, 0.0, v2_stages);
            end
            v2 <= integrator2.output_v();
        end
    end

endmodule
