// Analog part of the loop per side: sense current and noise into the loop filter. Each tick marks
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
    input  real         flicker_sigma_a [5],
    input  logic [63:0] noise_seed,
    input  int          waveform_file,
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
        .flicker_sigma_a (flicker_sigma_a),
        .flicker_hz    (settings.flicker_hz),
        .step_s        (step_s),
        .noise_seed    (noise_seed)
    );

    // Per side the termination and its current are a source of I R_T / 2 behind R_T / 2.
    loop_filter filter (
        .r_ohm       ('{settings.termination_ohm / 2.0 + settings.r1_ohm, settings.r2_ohm}),
        .rz_ohm      ('{settings.rz1_ohm, settings.rz2_ohm}),
        .c_f         ('{settings.c1_f, settings.c2_f}),
        .cp_f        ('{settings.cp1_f, settings.cp2_f}),
        .amp_gain    ('{settings.amp1_gain, settings.amp2_gain}),
        .amp_gbw_hz  ('{settings.amp1_gbw_hz, settings.amp2_gbw_hz}),
        .amp_zero_hz ('{settings.amp1_zero_hz, settings.amp2_zero_hz}),
        .amp_pole2_hz ('{settings.amp1_pole2_hz, settings.amp2_pole2_hz}),
        .amp_pole3_hz ('{settings.amp1_pole3_hz, settings.amp2_pole3_hz})
    );

    // steps up to the next edge, with the DAC current as it stood
    longint steps_done;

    function automatic void restart_waveform();
        steps_done = 0;
    endfunction

    function automatic void integrate(int count);
        real sense_start_a, sense_middle_a, sense_end_a;
        real sense_v [4];
        source.draw_noise(count);
        for (int step = 0; step < count; step++) begin
            source.next_step(12'(step), sense_start_a, sense_middle_a, sense_end_a);
            sense_v = '{sense_start_a, sense_middle_a, sense_middle_a, sense_end_a};
            foreach (sense_v[k])
                sense_v[k] *= settings.termination_ohm / 2.0;
            filter.advance(sense_v, -dac_a);
        end
        filter.check();
    endfunction

    // The same with both outputs written after every step. It is kept apart so that the file
    // calls stay out of the loop above.
    function automatic void integrate_recorded(int count);
        real sense_start_a, sense_middle_a, sense_end_a;
        real sense_v [4];
        source.draw_noise(count);
        for (int step = 0; step < count; step++) begin
            source.next_step(12'(step), sense_start_a, sense_middle_a, sense_end_a);
            sense_v = '{sense_start_a, sense_middle_a, sense_middle_a, sense_end_a};
            foreach (sense_v[k])
                sense_v[k] *= settings.termination_ohm / 2.0;
            filter.advance(sense_v, -dac_a);
            steps_done++;
            $fdisplay(waveform_file, "%.12e %.12e %.12e", real'(steps_done) * step_s, 2.0 * filter.output_v(1'b0),
                      2.0 * filter.output_v(1'b1));
        end
        filter.check();
    endfunction

    always @(edge tick or negedge rst_n) begin
        if (!rst_n) begin
            source.start();
            filter.prepare(step_s);
            restart_waveform();
            v2 <= 0.0;
        end else begin
            if (waveform_file != 0)
                integrate_recorded(segment_steps);
            else
                integrate(segment_steps);
            v2 <= filter.output_v(1'b1);
        end
    end

endmodule
