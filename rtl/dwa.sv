`timescale 1ns/1ps

// Data-weighted averaging over the 32 unit elements: elements p .. p+y-1 (mod 32) are on and
// p <= (p + y) mod 32. The rotator's word is registered on the rising edge that takes y.
module dwa (
    input  logic        clk,
    input  logic        rst_n,      // released synchronously one level up
    input  logic [5:0]  y,          // 0..32 elements on
    output logic [31:0] d
);

    // the elements' mid-scale word at pointer 0, held through reset
    localparam logic [31:0] MID_WORD = 32'h0000_ffff;

    logic [4:0]  p;                 // 32 elements: the pointer wraps by itself in 5 bits
    logic [31:0] thermometer;       // elements 0 .. y-1 on
    logic [31:0] rotated;

    // ones above y cleared by the shift; y = 32 shifts them all out
    assign thermometer = ~(32'hffff_ffff << y);

    // element j takes thermometer bit (j - p) mod 32; the right shift by 32 - p brings back
    // the bits that wrap, and is a shift by 32 (all zero) when p = 0
    assign rotated = (thermometer << p) | (thermometer >> (6'd32 - {1'b0, p}));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            p <= '0;
            d <= MID_WORD;
        end else begin
            p <= p + y[4:0];        // y = 32 moves the pointer a whole turn
            d <= rotated;
        end
    end

endmodule
