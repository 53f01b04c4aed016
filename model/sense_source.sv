// Sense current at the start, middle and end of each step: DC, sine and the noise held over the step.
// The noise is white plus first-order sections, which give its flicker part.

`timescale 1ns / 1ps

module sense_source (
    input real         dc_a,
    input real         amplitude_a,
    input longint      cycles,
    input longint      record_points,
    input longint      settle_clocks,
    input int          steps,
    input real         noise_sigma_a,
    input real         flicker_sigma_a [5],
    input real         flicker_hz [5],
    input real         step_s,
    input logic [63:0] noise_seed
);

    localparam real TWO_PI = 6.283185307179586;

    // Time zero is the first recorded clock. The phase is counted in whole units, one record over
    // 2 x steps x record_points, so that the sine stays coherent however long the run.
    longint period_half_steps;
    longint turns;
    real    clean_end_a;

    // Between clocks the sine turns by a fixed rotation each half step, which is far cheaper than
    // $sin; once a clock it is taken afresh from its phase, so rounding cannot build up.
    real sine;
    real cosine;
    real turn_cosine;
    real turn_sine;
    int  half_steps_to_anchor;

    gaussian_noise noise ();
    gaussian_noise flicker_noise ();

    // The sections run on their own sequence, whose seed has the top bit set and so is no run's
    // own, which leaves the white samples as they are without them.
    localparam logic [63:0] FLICKER_SEED_FLIP = 64'h8000_0000_0000_0000;
    localparam int SECTIONS = 5;
    real flicker_a [SECTIONS];

    function automatic void anchor();
        sine   = $sin(TWO_PI * real'(turns) / real'(period_half_steps));
        cosine = $cos(TWO_PI * real'(turns) / real'(period_half_steps));
        half_steps_to_anchor = 2 * steps;
    endfunction

    function automatic void next_half_step();
        real previous_sine;
        turns += cycles;
        if (turns >= period_half_steps)
            turns -= period_half_steps;
        half_steps_to_anchor--;
        if (half_steps_to_anchor == 0)
            anchor();
        else begin
            previous_sine = sine;
            sine   = previous_sine * turn_cosine + cosine * turn_sine;
            cosine = cosine * turn_cosine - previous_sine * turn_sine;
        end
    endfunction

    function automatic real clean_current();
        return dc_a + amplitude_a * sine;
    endfunction

    function automatic void start();
        period_half_steps = 2 * record_points * steps;
        turns = -((cycles * 2 * settle_clocks * steps) % period_half_steps);
        if (turns < 0)
            turns += period_half_steps;
        turn_cosine = $cos(TWO_PI * real'(cycles) / real'(period_half_steps));
        turn_sine   = $sin(TWO_PI * real'(cycles) / real'(period_half_steps));
        anchor();
        clean_end_a = clean_current();
        noise.start(noise_seed);

        // sections start from their stationary spread
        flicker_noise.start(noise_seed ^ FLICKER_SEED_FLIP);
        for (int k = 0; k < SECTIONS; k++)
            flicker_a[k] = flicker_sigma_a[k] > 0.0 ? flicker_sigma_a[k] * flicker_noise.sample() : 0.0;
    endfunction

    // Noise for the steps up to the next edge is drawn ahead, which keeps the library calls of the
    // generator out of the integration loop.
    localparam int MAX_STEPS = 4096;
    real noise_a [MAX_STEPS];

    // Each section moves once a stretch, exactly as a first-order process over its length, and is
    // held over it. Its corners lie far below the stretch rate.
    function automatic void draw_noise(int count);
        real held_a;
        if (count == 0)
            return;
        held_a = 0.0;
        for (int k = 0; k < SECTIONS; k++)
            if (flicker_sigma_a[k] > 0.0) begin
                real decay;
                decay = $exp(-TWO_PI * flicker_hz[k] * step_s * count);
                flicker_a[k] = decay * flicker_a[k]
                             + $sqrt(1.0 - decay * decay) * flicker_sigma_a[k] * flicker_noise.sample();
                held_a += flicker_a[k];
            end
        for (int step = 0; step < count; step++)
            noise_a[step] = held_a + (noise_sigma_a > 0.0 ? noise_sigma_a * noise.sample() : 0.0);
    endfunction

    function automatic void next_step(input logic [11:0] step, output real start_a, output real middle_a,
                                      output real end_a);
        start_a = clean_end_a + noise_a[step];
        next_half_step();
        middle_a = clean_current() + noise_a[step];
        next_half_step();
        clean_end_a = clean_current();
        end_a = clean_end_a + noise_a[step];
    endfunction

endmodule
