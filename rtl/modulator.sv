`timescale 1ns/1ps

// Fourth-order error-feedback modulator, integer arithmetic in units of 2^-11 level:
// H(z) = 3.484375 z^-1 - 5 z^-2 + 3.484375 z^-3 - z^-4, NTF(z) = 1 - H(z).
// y is combinational from din and the error delays, so the rising edge that takes a word
// also takes its y into the DWA register; clip is registered on that edge.
module modulator (
    input  logic        clk,
    input  logic        rst_n,      // released synchronously one level up
    input  logic        enable,     // calibration done: low holds mid-scale
    input  logic [15:0] din,        // two's complement, LSB = 2^-11 level
    output logic [5:0]  y,          // 0..32 is the DWA's code range; the loop gives 1..31
    output logic        clip
);

    localparam logic signed [15:0] FULL_SCALE = 16'sd18432;   // +-9 levels
    localparam logic signed [16:0] MID_SCALE  = 17'sd32768;   // 16 levels
    localparam logic signed [16:0] HALF_LEVEL = 17'sd1024;    // rounds instead of truncating
    localparam logic [5:0]         MID_CODE   = 6'd16;

    // error word e in -1024..1023: 11 bits signed
    logic signed [10:0] e1, e2, e3, e4, e_new;

    // 3.484375 e = 4e - floor(e/2) - floor(e/64); |t| <= 3568 fits 13 bits signed
    function automatic logic signed [12:0] times_3_484375(input logic signed [10:0] e);
        logic signed [12:0] e_wide;
        e_wide = 13'(e);
        return (e_wide <<< 2) - (e_wide >>> 1) - (e_wide >>> 6);
    endfunction

    logic signed [15:0] word;
    logic               over;
    logic signed [15:0] w;          // -13274..13276 fits 15 bits signed; held in din's 16
    logic signed [16:0] v;          // 1062..64476: positive, above 16 bits signed
    logic [15:0]        q;          // v + 1024 in 2086..65500: 16 bits unsigned, y = q[15:11]
    logic [4:0]         code;

    assign over = ($signed(din) > FULL_SCALE) || ($signed(din) < -FULL_SCALE);
    assign word = !over ? $signed(din) : (din[15] ? -FULL_SCALE : FULL_SCALE);

    assign w = 16'(times_3_484375(e1)) - 16'(e2) * 16'sd5 + 16'(times_3_484375(e3)) - 16'(e4);
    assign v = MID_SCALE + 17'(word) + 17'(w);
    assign q = 16'(v + HALF_LEVEL);
    assign code = q[15:11];
    // e = v - (y << 11) = q - 1024 - (y << 11) = q[10:0] - 1024, -1024..1023
    assign e_new = $signed(q[10:0] - 11'd1024);

    // held: y = 16 exactly, as din = 0 from zero state gives
    assign y = enable ? {1'b0, code} : MID_CODE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            e1   <= '0;
            e2   <= '0;
            e3   <= '0;
            e4   <= '0;
            clip <= 1'b0;
        end else if (!enable) begin
            // the loop restarts from zero state when enable rises
            e1   <= '0;
            e2   <= '0;
            e3   <= '0;
            e4   <= '0;
            clip <= 1'b0;
        end else begin
            e1   <= e_new;
            e2   <= e1;
            e3   <= e2;
            e4   <= e3;
            clip <= over;
        end
    end

endmodule
