`timescale 1ns/1ps

// houvex_digital for the tone through d_cosim: din comes from the words file that
// python/houvex/vectors.py writes (one word for each rising edge after reset release), cal_req
// stays low. Ports in the order of the deck's d_cosim instance: inputs, then outputs.
module tone_rtl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    output logic [31:0] d,
    output logic [5:0]  trim,
    output logic        swap,
    output logic        strobe,
    output logic        done,
    output logic        sat,
    output logic        clip
);

    localparam int WORDS = `TONE_RTL_WORDS;

    logic [15:0] words [0:WORDS-1];
    int          edges;

    initial $readmemh(`TONE_RTL_DIN, words);

    // edges since release; the last word stays once the file's words are used up
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            edges <= 0;
        else if (edges < WORDS - 1)
            edges <= edges + 1;
    end

    houvex_digital u_digital (
        .clk    (clk),
        .rst_n  (rst_n),
        .din    (words[edges]),
        .cal_req(1'b0),
        .cmp    (cmp),
        .d      (d),
        .trim   (trim),
        .swap   (swap),
        .strobe (strobe),
        .done   (done),
        .sat    (sat),
        .clip   (clip)
    );

endmodule
