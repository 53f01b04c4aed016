// Seeded unit Gaussian samples: SplitMix64 uniforms through the Box-Muller transform

`timescale 1ns / 1ps

module gaussian_noise ();

    localparam logic [63:0] GOLDEN_GAMMA = 64'h9e37_79b9_7f4a_7c15;
    localparam real TWO_PI = 6.283185307179586;

    logic [63:0] counter;
    logic        spare_ready;
    real         spare;

    function automatic logic [63:0] mix(logic [63:0] value);
        value = (value ^ (value >> 30)) * 64'hbf58_476d_1ce4_e5b9;
        value = (value ^ (value >> 27)) * 64'h94d0_49bb_1331_11eb;
        return value ^ (value >> 31);
    endfunction

    // top 53 bits as a fraction in [0, 1)
    function automatic real fraction();
        counter = counter + GOLDEN_GAMMA;
        return real'(mix(counter) >> 11) * (1.0 / 9007199254740992.0);
    endfunction

    function automatic void start(logic [63:0] seed);
        counter     = mix(seed);
        spare_ready = 1'b0;
        spare       = 0.0;
    endfunction

    function automatic real sample();
        real radius;
        real angle;
        if (spare_ready) begin
            spare_ready = 1'b0;
            return spare;
        end
        // 1 - u lies in (0, 1], so the logarithm stays finite
        radius = $sqrt(-2.0 * $ln(1.0 - fraction()));
        angle = TWO_PI * fraction();
        spare = radius * $sin(angle);
        spare_ready = 1'b1;
        return radius * $cos(angle);
    endfunction

endmodule
