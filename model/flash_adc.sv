// Nine-level flash: eight comparators on the ladder, deciding on the rising clock edge

`timescale 1ns / 1ps

module flash_adc (
    input  logic       clk,
    input  logic       rst_n,
    input  real        differential_v,
    input  real        threshold_v [8],
    output logic [7:0] thermometer
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            thermometer <= 8'b0000_1111;
        else
            for (int k = 0; k < 8; k++)
                thermometer[k] <= differential_v > threshold_v[k];
    end

endmodule
