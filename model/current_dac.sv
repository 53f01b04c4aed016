// Eight-unit NRZ current DAC with SEL latched on the falling clock edge

`timescale 1ns / 1ps

module current_dac (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] select,
    input  real        unit_a [8],
    output real        side_a
);

    logic [7:0] latched;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            latched <= 8'b0000_1111;
        else
            latched <= select;
    end

    // A selected unit feeds this side, an unselected one the other: half the signed sum per side.
    always_comb begin
        side_a = 0.0;
        for (int k = 0; k < 8; k++)
            side_a += latched[k] ? 0.5 * unit_a[k] : -0.5 * unit_a[k];
    end

endmodule
