`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam realtime PERIOD      = 50ns;
    localparam real     LSB_MV      = 0.5;    // trim step at tt, +-16 mV over 64 codes
    localparam real     RIPPLE_MV   = 0.3;    // filtered mid-scale alternation at the strobe
    localparam real     NOISE_MV    = 0.005;  // rms, a new value at each strobe
    localparam int      DONE_LIMIT  = 160;
    localparam int      RUN_CYCLES  = 200;
    localparam int      HOLD_CYCLES = 256;
    localparam int      LONG_HOLD   = 20000;
    localparam int      SEARCH_BITS = 6;
    localparam int      WAIT_CYCLES = 16;     // filter and bias after reset release
    localparam int      SETTLE_CYCLES = 8;    // filter after a trial code

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp   = 1'bx;
    logic [5:0] trim;
    logic       swap, strobe, done, sat;

    cal_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .cmp   (cmp),
        .trim  (trim),
        .swap  (swap),
        .strobe(strobe),
        .done  (done),
        .sat   (sat)
    );

    always #(PERIOD / 2) clk = ~clk;

    // the array's two halves swap on every rising edge, reset or not
    logic phase = 1'b0;

    always @(posedge clk) phase <= ~phase;

    // analog path
    real offset_mv     = 0.0;
    real cmp_offset_mv = 0.0;
    real ripple_mv     = RIPPLE_MV;
    int  seed          = 11;

    function automatic real settled_mv(input logic [5:0] code);
        return offset_mv + (real'(code) - 32.0) * LSB_MV;
    endfunction

    // cycles since reset release and since the trim last moved
    int         since_release = 0;
    int         trim_age      = 0;
    logic [5:0] trim_seen;

    always @(posedge clk) begin
        #2ns;
        since_release += 1;
        trim_age = (trim === trim_seen) ? trim_age + 1 : 0;
        trim_seen = trim;
    end

    // comparator: the offset belongs to its own pair, so it keeps its sign
    // while the swap switches invert the input and the answer
    int strobe_count [2][2];

    always @(posedge strobe) begin : decide
        real sample_mv;

        // sampled after the edge's register updates have settled
        #5ns;
        if (strobe_count[0][0] + strobe_count[0][1] == 0)
            check(since_release >= WAIT_CYCLES, $sformatf("first strobe %0d cycles after release", since_release));
        check(trim_age >= SETTLE_CYCLES, $sformatf("strobe %0d cycles after the trim moved", trim_age));
        strobe_count[swap][phase] += 1;
        sample_mv = settled_mv(trim) + (phase ? ripple_mv : -ripple_mv)
                    + $dist_normal(seed, 0, 1000) * NOISE_MV / 1000.0;
        cmp <= ((swap ? -sample_mv : sample_mv) + cmp_offset_mv > 0.0);
    end

    // failure count
    int failures = 0;

    task automatic check(input bit pass, input string what);
        if (!pass) begin
            failures += 1;
            if (failures <= 30)
                $display("fail: %s (offset %.4f mV, comparator %.3f mV, ripple %.2f mV)",
                         what, offset_mv, cmp_offset_mv, ripple_mv);
        end
    endtask

    // one calibration
    int  runs        = 0;
    int  a_phase [2] = '{0, 0};
    int  done_cycles;
    int  worst_cycles = 0;
    real residual_lsb;

    task automatic hold_reset(input int cycles);
        rst_n = 1'b0;
        repeat (cycles) @(posedge clk);
        #1ns;
        check(trim === 6'd32 && swap === 1'b0 && strobe === 1'b0 && done === 1'b0 && sat === 1'b0,
              "outputs not at their reset values while reset is held");
    endtask

    // released 15 ns before a rising edge, as in the analog benches
    task automatic release_reset();
        @(posedge clk);
        #(PERIOD - 15ns);
        rst_n = 1'b1;
        since_release = 0;
        foreach (strobe_count[i, j])
            strobe_count[i][j] = 0;
    endtask

    task automatic calibrate(input real x_mv, input real c_mv, input int restart_at,
                             input int hold_cycles);
        logic [8:0] held;
        bit         phases_ok;
        bit         held_ok;

        offset_mv     = x_mv;
        cmp_offset_mv = c_mv;
        runs += 1;

        // odd runs stay one cycle longer in reset, so search A meets both phases
        cmp = 1'bx;
        @(negedge clk);
        hold_reset(2 + runs % 2);
        release_reset();

        done_cycles = 0;
        while (done !== 1'b1 && done_cycles < RUN_CYCLES) begin
            @(posedge clk);
            #1ns;
            done_cycles += 1;
            if (done_cycles == restart_at) begin
                #10ns;
                hold_reset(3);
                release_reset();
                done_cycles = 0;
                restart_at = -1;
            end
        end
        if (done_cycles > worst_cycles)
            worst_cycles = done_cycles;
        check(done === 1'b1 && done_cycles <= DONE_LIMIT, $sformatf("done after %0d cycles", done_cycles));
        check(!$isunknown(trim) && !$isunknown(swap) && !$isunknown(sat), "outputs unknown at done");

        // search A on one phase of the alternation, search B on the other
        phases_ok = (strobe_count[0][0] == SEARCH_BITS && strobe_count[0][1] == 0 ||
                     strobe_count[0][1] == SEARCH_BITS && strobe_count[0][0] == 0) &&
                    strobe_count[1][0] == strobe_count[0][1] && strobe_count[1][1] == strobe_count[0][0];
        check(phases_ok, $sformatf("strobes (swap, phase) 00 %0d, 01 %0d, 10 %0d, 11 %0d",
                                   strobe_count[0][0], strobe_count[0][1],
                                   strobe_count[1][0], strobe_count[1][1]));
        if (phases_ok)
            a_phase[strobe_count[0][1] != 0] += 1;

        // the ripple averages out once the trim holds
        residual_lsb = settled_mv(trim) / LSB_MV;

        // trim, flags and swap hold and the strobe stays low after done
        held    = {trim, swap, done, sat};
        held_ok = 1'b1;
        repeat (hold_cycles) begin
            @(negedge clk);
            if ({trim, swap, done, sat} !== held || strobe !== 1'b0)
                held_ok = 1'b0;
        end
        check(held_ok, $sformatf("trim %0d not held after done", held[8:3]));
    endtask

    // cases
    real residual_max_lsb = 0.0;
    real residual_sum_lsb = 0.0;
    real step_cmp_mv [4]  = '{-1.3, -0.45, 0.45, 1.3};
    real range_cmp_mv [2] = '{-1.3, 1.3};

    task automatic expect_inside(input real x_mv, input real c_mv);
        calibrate(x_mv, c_mv, -1, HOLD_CYCLES);
        check(sat === 1'b0, "sat raised inside the range");
        check(residual_lsb <= 1.0 && residual_lsb >= -1.0,
              $sformatf("residual %.3f LSB at trim %0d", residual_lsb, trim));
        if (residual_lsb > residual_max_lsb)
            residual_max_lsb = residual_lsb;
        if (-residual_lsb > residual_max_lsb)
            residual_max_lsb = -residual_lsb;
    endtask

    task automatic expect_edge(input real x_mv, input real c_mv, input int edge_code);
        calibrate(x_mv, c_mv, -1, HOLD_CYCLES);
        check(sat === 1'b1, "sat low beyond the range");
        if (edge_code >= 0)
            check(trim === 6'(edge_code), $sformatf("trim %0d, not at the edge %0d", trim, edge_code));
    endtask

    // the decision thresholds sit 0.4 LSB from a code on either phase, so the
    // noise cannot change the result between the runs compared
    int restart_cycles [12] = '{1, 5, 17, 24, 48, 76, 77, 78, 79, 80, 100, 138};

    task automatic expect_restarts(input real c_mv);
        logic [5:0] clean_trim;
        logic       clean_sat;

        calibrate(3.5, c_mv, -1, HOLD_CYCLES);
        clean_trim = trim;
        clean_sat  = sat;
        foreach (restart_cycles[i]) begin
            calibrate(3.5, c_mv, restart_cycles[i], HOLD_CYCLES);
            check(trim === clean_trim && sat === clean_sat,
                  $sformatf("restart after cycle %0d: trim %0d, clean run %0d",
                            restart_cycles[i], trim, clean_trim));
        end
    endtask

    initial begin
        // one trim step in 32 points about the mid-scale carry, comparator offsets of both signs
        foreach (step_cmp_mv[i])
            for (int k = 0; k < 32; k++) begin
                expect_inside(0.1 + k * LSB_MV / 32.0, step_cmp_mv[i]);
                residual_sum_lsb += residual_lsb;
            end

        // across the range, 0.4 mV short of it with the comparator and ripple
        foreach (range_cmp_mv[i])
            for (int k = -18; k <= 18; k++)
                expect_inside(k * 0.75, range_cmp_mv[i]);

        // beyond the range either way, and one search alone beyond it
        expect_edge(20.0, 1.3, 0);
        expect_edge(20.0, -1.3, 0);
        expect_edge(16.5, 0.0, 0);
        expect_edge(-20.0, 1.3, 63);
        expect_edge(-20.0, -1.3, 63);
        expect_edge(-16.5, 0.0, 63);
        expect_edge(15.0, 1.2, -1);
        expect_edge(15.0, -1.2, -1);
        expect_edge(-15.0, 1.2, -1);
        expect_edge(-15.0, -1.2, -1);

        // reset asserted in the synchroniser, the wait, both searches and the idle cycle
        expect_restarts(0.5);
        expect_restarts(-0.5);

        // a long hold
        calibrate(-2.2, 0.7, -1, LONG_HOLD);

        check(a_phase[0] > 0 && a_phase[1] > 0, "search A never met one of the phases");

        $display("runs = %0d", runs);
        $display("done_cycles = %0d", worst_cycles);
        $display("residual_max_lsb = %.4f", residual_max_lsb);
        $display("residual_mean_lsb = %.4f", residual_sum_lsb / (32 * $size(step_cmp_mv)));
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that stops short of its end is a failed run, not a pass
    initial begin
        #50ms;
        $fatal(1, "cal_ctrl_tb did not finish");
    end

endmodule
