`timescale 1ns/1ps

module cal_ctrl_reset_tb;

    localparam realtime PERIOD     = 50ns;
    localparam int      CASES      = 7;
    localparam int      RUN_CYCLES = 300;

    // reset at power-up, its assertion and its release, with rising clock edges at 25 ns + k x 50 ns:
    // released 15 ns before an edge, on an edge, 1 ns after, on a falling edge, 0.1 ns before,
    // after a 10 ns pulse between edges, and in the middle of the high phase
    logic    reset_start   [CASES] = '{1'b0, 1'bx, 1'b1, 1'b1, 1'b0, 1'bx, 1'bz};
    realtime reset_assert  [CASES] = '{0ns, 137.3ns, 212ns, 275ns, 0ns, 300ns, 60ns};
    realtime reset_release [CASES] = '{1010ns, 1025ns, 1026ns, 1050ns, 1024.9ns, 310ns, 1037.5ns};
    // cal_req held high from power-up in two cases: its rising edge meets done low and is dropped
    logic    request       [CASES] = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};

    logic clk = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    logic       rst_n  [CASES];
    logic       cmp    [CASES];
    logic [5:0] trim   [CASES];
    logic       swap   [CASES];
    logic       strobe [CASES];
    logic       done   [CASES];
    logic       sat    [CASES];
    bit         watched [CASES];
    bit         unknown [CASES][5];

    function automatic bit known(input logic [5:0] value);
        return !$isunknown(value);
    endfunction

    for (genvar i = 0; i < CASES; i++) begin : run
        cal_ctrl dut (
            .clk    (clk),
            .rst_n  (rst_n[i]),
            .cal_req(request[i]),
            .cmp    (cmp[i]),
            .trim   (trim[i]),
            .swap   (swap[i]),
            .strobe (strobe[i]),
            .done   (done[i]),
            .sat    (sat[i])
        );

        // watched from two rising edges into reset, or from its release if sooner
        initial begin
            rst_n[i]   = reset_start[i];
            watched[i] = 1'b0;
            #(reset_assert[i]);
            rst_n[i] = 1'b0;
            fork
                repeat (2) @(posedge clk);
                #(reset_release[i] - reset_assert[i]);
            join_any
            watched[i] = 1'b1;
            #(reset_release[i] - $realtime);
            rst_n[i] = 1'b1;
        end

        // comparator output unknown until a strobe with known inputs; the
        // offset differs from case to case, in trim steps
        initial cmp[i] = 1'bx;

        always @(posedge strobe[i]) begin : decide
            real input_lsb;

            #5ns;
            input_lsb = (real'(trim[i]) - 32.0 + 3.3 * i - 9.7) * (swap[i] ? -1.0 : 1.0);
            if ($isunknown(trim[i]) || $isunknown(swap[i]))
                cmp[i] <= 1'bx;
            else
                cmp[i] <= (input_lsb > 0.0);
        end

        // sampled on both clock edges and on every change
        always @(clk, trim[i], swap[i], strobe[i], done[i], sat[i]) begin : watch
            #0.01ns;
            if (watched[i]) begin
                unknown[i][0] |= !known(trim[i]);
                unknown[i][1] |= !known(swap[i]);
                unknown[i][2] |= !known(strobe[i]);
                unknown[i][3] |= !known(done[i]);
                unknown[i][4] |= !known(sat[i]);
            end
        end
    end

    string names [5] = '{"trim", "swap", "strobe", "done", "sat"};
    int    unknown_outputs;
    int    cases_done;

    initial begin
        repeat (RUN_CYCLES) @(posedge clk);

        unknown_outputs = 0;
        cases_done      = 0;
        for (int i = 0; i < CASES; i++) begin
            for (int j = 0; j < 5; j++)
                if (unknown[i][j]) begin
                    unknown_outputs += 1;
                    $display("unknown: %s after reset in case %0d", names[j], i);
                end
            cases_done += (done[i] === 1'b1);
        end

        $display("cases_done = %0d", cases_done);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
