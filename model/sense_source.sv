// Sense current at the start, middle and end of each step: DC, sine and the noise held over the step

`timescale 1ns / 1ps

module sense_source (
    input real         dc_a,
    input real         amplitude_a,
    input longint      cycles,
    input longint      record_points,
    input longint      settle_clocks,
    input int          steps,
    input real         noise_sigma_a,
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
    endfunction

    // Noise for the steps up to the next edge is drawn ahead, which keeps the library calls of the
    // generator out of the integration loop.
    localparam int MAX_STEPS = 4096;
    real noise_a [MAX_STEPS];

    function automatic void draw_noise(int count);
        for (int step = 0; step < count; step++)
            noise_a[step] = noise_sigma_a > 0.0 ? noise_sigma_a * noise.sample() : 0.0;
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
