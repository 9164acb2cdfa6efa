`timescale 1ns/1ps

// Houvex digital front end: calibration, error-feedback modulator and DWA.
// A word on din is taken on a rising edge; its DWA word leaves on d at the next falling edge,
// half a period before the rising edge on which the elements' registers take it.
module houvex_digital (
    input  logic        clk,
    input  logic        rst_n,      // asynchronous assert, synchronous release
    input  logic [15:0] din,        // two's complement, LSB = 2^-11 level
    input  logic        cal_req,    // recalibrate; taken by cal_ctrl while done is high
    input  logic        cmp,
    output logic [31:0] d,
    output logic [5:0]  trim,
    output logic        swap,
    output logic        strobe,
    output logic        done,
    output logic        sat,
    output logic        clip
);

    // the elements' mid-scale word at pointer 0, as the DWA register holds through reset
    localparam logic [31:0] MID_WORD = 32'h0000_ffff;

    // reset synchroniser, the same two stages as cal_ctrl's, so both release on one edge
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    cal_ctrl u_cal (
        .clk    (clk),
        .rst_n  (rst_n),
        .cal_req(cal_req),
        .cmp    (cmp),
        .trim   (trim),
        .swap   (swap),
        .strobe (strobe),
        .done   (done),
        .sat    (sat)
    );

    logic [5:0]  y;
    logic [31:0] d_rise;

    // held at mid-scale with zero state until the calibration is done
    modulator u_mod (
        .clk   (clk),
        .rst_n (reset_sync_n),
        .enable(done),
        .din   (din),
        .y     (y),
        .clip  (clip)
    );

    dwa u_dwa (
        .clk  (clk),
        .rst_n(reset_sync_n),
        .y    (y),
        .d    (d_rise)
    );

    // d launched on the falling edge: a rising-edge launch would race the elements' master
    // latch, which closes three inverters after the same edge
    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n)
            d <= MID_WORD;
        else
            d <= d_rise;
    end

endmodule
