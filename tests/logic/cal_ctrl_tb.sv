`timescale 1ns/1ps

module cal_ctrl_tb;

    localparam realtime PERIOD      = 50ns;
    localparam real     LSB_MV      = 0.5;    // trim step at tt, +-16 mV over 64 codes
    localparam real     RIPPLE_MV   = 0.3;    // filtered mid-scale alternation at the strobe
    localparam real     NOISE_MV    = 0.005;  // rms, a new value at each strobe
    localparam int      DONE_LIMIT  = 160;
    localparam int      DONE_CYCLES = 139;    // the sequence, from reset release or a request
    localparam int      START_EDGE  = 3;      // two synchroniser edges, then the start
    localparam int      RUN_CYCLES  = 200;
    localparam int      HOLD_CYCLES = 256;
    localparam int      LONG_HOLD   = 20000;
    localparam int      SEARCH_BITS = 6;
    localparam int      WAIT_CYCLES = 16;     // filter and bias after the start
    localparam int      SETTLE_CYCLES = 8;    // filter after a trial code

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       cal_req = 1'b0;
    logic       cmp     = 1'bx;
    logic [5:0] trim;
    logic       swap, strobe, done, sat;

    cal_ctrl dut (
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

    // cycles since reset release or a request, and since the trim last moved
    int         since_start = 0;
    int         trim_age    = 0;
    logic [5:0] trim_seen;

    always @(posedge clk) begin
        #2ns;
        since_start += 1;
        trim_age = (trim === trim_seen) ? trim_age + 1 : 0;
        trim_seen = trim;
    end

    // comparator: the offset belongs to its own pair, so it keeps its sign
    // while the swap switches invert the input and the answer; strobes are
    // also listed in order, so that search A is seen whole with SWAP low
    int strobe_count [2][2];
    int strobes_in_run;
    int swap_order_errors;

    always @(posedge strobe) begin : decide
        real sample_mv;

        // sampled after the edge's register updates have settled
        #5ns;
        if (strobes_in_run == 0)
            check(since_start >= WAIT_CYCLES, $sformatf("first strobe %0d cycles after the start", since_start));
        check(trim_age >= SETTLE_CYCLES, $sformatf("strobe %0d cycles after the trim moved", trim_age));
        if (swap !== (strobes_in_run >= SEARCH_BITS))
            swap_order_errors += 1;
        strobes_in_run += 1;
        strobe_count[swap][phase] += 1;
        sample_mv = settled_mv(trim) + (phase ? ripple_mv : -ripple_mv)
                    + $dist_normal(seed, 0, 1000) * NOISE_MV / 1000.0;
        cmp <= ((swap ? -sample_mv : sample_mv) + cmp_offset_mv > 0.0);
    end

    // failure count
    int failures = 0;
    int runs     = 0;

    task automatic check(input bit pass, input string what);
        if (!pass) begin
            failures += 1;
            if (failures <= 30)
                $display("fail: %s (run %0d, offset %.4f mV, comparator %.3f mV, ripple %.2f mV)",
                         what, runs, offset_mv, cmp_offset_mv, ripple_mv);
        end
    endtask

    // one calibration
    int  requests    = 0;
    int  a_phase [2] = '{0, 0};
    int  done_cycles;
    int  worst_cycles = 0;
    real residual_lsb;

    task automatic new_run_counts();
        since_start       = 0;
        strobes_in_run    = 0;
        swap_order_errors = 0;
        foreach (strobe_count[i, j])
            strobe_count[i][j] = 0;
    endtask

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
        new_run_counts();
    endtask

    // raised as reset is released, 15 ns before a rising edge, in the cycle that starts
    // after the given count of rising edges (0: the cycle now running)
    task automatic raise_request(input int edges);
        repeat (edges) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 2 - 15ns);
        cal_req = 1'b1;
        new_run_counts();
    endtask

    // Rising edges from reset release or a request to done, the first edge after it counted as 1:
    // after a request done falls on the start's edge (the third); it rises on edge 139 either
    // way. Reset is asserted again
    // after edge restart_at; a request that must be ignored is raised after edge req_at and
    // held; drop_req lowers cal_req once the start has taken it.
    task automatic await_done(input bit requested, input int restart_at, input int req_at,
                              input bit drop_req);
        done_cycles = 0;
        while ((done !== 1'b1 || done_cycles < START_EDGE) && done_cycles < RUN_CYCLES) begin
            @(posedge clk);
            #1ns;
            done_cycles += 1;
            // done holds until the start's edge after a request, and is low from reset
            if (done_cycles < START_EDGE)
                check(done === requested, $sformatf("done %b on edge %0d", done, done_cycles));
            if (done_cycles >= START_EDGE && done_cycles < START_EDGE + WAIT_CYCLES)
                check(trim === 6'd32 && swap === 1'b0 && strobe === 1'b0 && done === 1'b0 && sat === 1'b0,
                      $sformatf("edge %0d of the wait: trim %0d, swap %b, strobe %b, done %b, sat %b",
                                done_cycles - START_EDGE + 1, trim, swap, strobe, done, sat));
            if (done_cycles == START_EDGE && drop_req)
                cal_req = 1'b0;
            if (done_cycles == req_at) begin
                #(PERIOD - 16ns);
                cal_req = 1'b1;
            end
            if (done_cycles == restart_at) begin
                #10ns;
                hold_reset(3);
                release_reset();
                done_cycles = 0;
                restart_at  = -1;
                requested   = 1'b0;
            end
        end
    endtask

    // the checks of every calibration, from done on
    task automatic check_result(input int hold_cycles);
        logic [8:0] held;
        bit         phases_ok;
        bit         held_ok;

        if (done_cycles > worst_cycles)
            worst_cycles = done_cycles;
        check(done === 1'b1 && done_cycles <= DONE_LIMIT, $sformatf("done after %0d cycles", done_cycles));
        check(done_cycles == DONE_CYCLES, $sformatf("done after %0d cycles, not %0d", done_cycles, DONE_CYCLES));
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

        // SWAP low through all six strobes of search A, high through search B's
        check(swap_order_errors == 0 && strobes_in_run == 2 * SEARCH_BITS,
              $sformatf("%0d strobes, %0d with SWAP on the wrong search", strobes_in_run, swap_order_errors));

        // the ripple averages out once the trim holds
        residual_lsb = settled_mv(trim) / LSB_MV;

        // trim, flags and swap hold and the strobe stays low after done, with cal_req held
        // high where a request was raised and not lowered
        held    = {trim, swap, done, sat};
        held_ok = 1'b1;
        repeat (hold_cycles) begin
            @(negedge clk);
            if ({trim, swap, done, sat} !== held || strobe !== 1'b0)
                held_ok = 1'b0;
        end
        check(held_ok, $sformatf("trim %0d not held after done", held[8:3]));
        if (hold_cycles > 0)
            cal_req = 1'b0;
    endtask

    // from reset
    task automatic calibrate(input real x_mv, input real c_mv, input int restart_at,
                             input int req_at, input int hold_cycles);
        offset_mv     = x_mv;
        cmp_offset_mv = c_mv;
        runs += 1;

        // odd runs stay one cycle longer in reset, so search A meets both phases
        cmp = 1'bx;
        @(negedge clk);
        hold_reset(2 + runs % 2);
        release_reset();

        await_done(1'b0, restart_at, req_at, 1'b0);
        check_result(hold_cycles);
    endtask

    // from done, by a request raised after the given count of edges (0: on the cycle in which
    // done rose, where a calibration that ends with no hold leaves the bench); held keeps
    // cal_req high through the calibration and the hold, otherwise it falls after the start.
    // The untrimmed offset steps to x_mv as the request is raised.
    task automatic recalibrate(input real x_mv, input real c_mv, input int after_edges, input bit held,
                               input int restart_at, input int req_at, input int hold_cycles);
        check(done === 1'b1 && cal_req === 1'b0, "a request made before done or with cal_req high");
        offset_mv     = x_mv;
        cmp_offset_mv = c_mv;
        runs     += 1;
        requests += 1;

        raise_request(after_edges);
        await_done(1'b1, restart_at, req_at, !held);
        check_result(hold_cycles);
    endtask

    // cases
    real residual_max_lsb = 0.0;
    real residual_sum_lsb = 0.0;
    real step_cmp_mv [4]  = '{-1.3, -0.45, 0.45, 1.3};
    real range_cmp_mv [2] = '{-1.3, 1.3};

    task automatic check_inside();
        check(sat === 1'b0, "sat raised inside the range");
        check(residual_lsb <= 1.0 && residual_lsb >= -1.0,
              $sformatf("residual %.3f LSB at trim %0d", residual_lsb, trim));
        if (residual_lsb > residual_max_lsb)
            residual_max_lsb = residual_lsb;
        if (-residual_lsb > residual_max_lsb)
            residual_max_lsb = -residual_lsb;
    endtask

    task automatic expect_inside(input real x_mv, input real c_mv);
        calibrate(x_mv, c_mv, -1, -1, HOLD_CYCLES);
        check_inside();
    endtask

    task automatic expect_edge(input real x_mv, input real c_mv, input int edge_code);
        calibrate(x_mv, c_mv, -1, -1, HOLD_CYCLES);
        check(sat === 1'b1, "sat low beyond the range");
        if (edge_code >= 0)
            check(trim === 6'(edge_code), $sformatf("trim %0d, not at the edge %0d", trim, edge_code));
    endtask

    // the decision thresholds sit 0.4 LSB from a code on either phase, so the
    // noise cannot change the result between the runs compared
    int restart_cycles [12] = '{1, 5, 17, 24, 48, 76, 77, 78, 79, 80, 100, 138};

    task automatic expect_clean(input logic [5:0] clean_trim, input logic clean_sat, input string what);
        check(trim === clean_trim && sat === clean_sat,
              $sformatf("%s: trim %0d, clean run %0d", what, trim, clean_trim));
    endtask

    task automatic expect_restarts(input real c_mv);
        logic [5:0] clean_trim;
        logic       clean_sat;

        calibrate(3.5, c_mv, -1, -1, HOLD_CYCLES);
        clean_trim = trim;
        clean_sat  = sat;
        foreach (restart_cycles[i]) begin
            calibrate(3.5, c_mv, restart_cycles[i], -1, HOLD_CYCLES);
            expect_clean(clean_trim, clean_sat, $sformatf("restart after cycle %0d", restart_cycles[i]));
        end
    endtask

    // Back-to-back calibrations: a recalibration from whatever the last one left gives the code
    // that a calibration from reset gives at the same offsets. The last one ends at an offset
    // far from the new one, either way, so a search that kept any of its registers would differ.
    real prior_mv [2] = '{-9.0, 12.0};
    int  ignored_at [8] = '{1, 2, 4, 20, 75, 80, 130, 136};
    int  recal_restart_cycles [10] = '{1, 2, 3, 5, 17, 48, 79, 80, 100, 138};

    task automatic expect_recalibrations(input real c_mv);
        logic [5:0] clean_trim;
        logic       clean_sat;

        calibrate(3.5, c_mv, -1, -1, HOLD_CYCLES);
        clean_trim = trim;
        clean_sat  = sat;

        foreach (prior_mv[i]) begin
            // cal_req raised on the cycle of done
            calibrate(prior_mv[i], c_mv, -1, -1, 0);
            recalibrate(3.5, c_mv, 0, 1'b0, -1, -1, HOLD_CYCLES);
            expect_clean(clean_trim, clean_sat, "request on the cycle of done");

            // one cycle later
            calibrate(prior_mv[i], c_mv, -1, -1, 0);
            recalibrate(3.5, c_mv, 1, 1'b0, -1, -1, HOLD_CYCLES);
            expect_clean(clean_trim, clean_sat, "request a cycle after done");

            // held high through the recalibration and the hold: one recalibration
            calibrate(prior_mv[i], c_mv, -1, -1, 0);
            recalibrate(3.5, c_mv, 0, 1'b1, -1, -1, HOLD_CYCLES);
            expect_clean(clean_trim, clean_sat, "request held high");

            // long after done, and held high from the cycle of done with no hold between
            calibrate(prior_mv[i], c_mv, -1, -1, HOLD_CYCLES);
            recalibrate(prior_mv[1 - i], c_mv, 7, 1'b0, -1, -1, 0);
            recalibrate(3.5, c_mv, 0, 1'b1, -1, -1, HOLD_CYCLES);
            expect_clean(clean_trim, clean_sat, "second request in a row");

            // raised before done, in every part of a calibration from reset and of a
            // recalibration, and held: ignored, and not kept for after done
            foreach (ignored_at[k]) begin
                calibrate(3.5, c_mv, -1, ignored_at[k], HOLD_CYCLES);
                expect_clean(clean_trim, clean_sat, $sformatf("request after edge %0d from reset", ignored_at[k]));
                calibrate(prior_mv[i], c_mv, -1, -1, HOLD_CYCLES);
                if (ignored_at[k] > START_EDGE) begin
                    recalibrate(3.5, c_mv, 0, 1'b0, -1, ignored_at[k], HOLD_CYCLES);
                    expect_clean(clean_trim, clean_sat,
                                 $sformatf("second request after edge %0d of a recalibration", ignored_at[k]));
                end
            end

            // reset asserted during a recalibration, with the request still high or already low
            foreach (recal_restart_cycles[k]) begin
                calibrate(prior_mv[i], c_mv, -1, -1, 0);
                recalibrate(3.5, c_mv, k % 2, k % 3 == 0, recal_restart_cycles[k], -1, HOLD_CYCLES);
                expect_clean(clean_trim, clean_sat,
                             $sformatf("reset after edge %0d of a recalibration", recal_restart_cycles[k]));
            end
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

        // back-to-back calibrations
        expect_recalibrations(0.5);
        expect_recalibrations(-0.5);

        // the range again in one chain of recalibrations, each from the last one's code, the
        // request on the cycle of done, a cycle later or held high; then beyond the range and back
        calibrate(0.0, 1.3, -1, -1, 0);
        foreach (range_cmp_mv[i])
            for (int k = -18; k <= 18; k++) begin
                recalibrate(k * 0.75, range_cmp_mv[i], (k + 18) % 2, (k + 18) % 3 == 2, -1, -1,
                            (k + 18) % 3 == 2 ? 3 : 0);
                check_inside();
            end
        recalibrate(20.0, 1.3, 0, 1'b0, -1, -1, 0);
        check(sat === 1'b1 && trim === 6'd0, "sat low or trim off the edge after a request beyond the range");
        recalibrate(-2.2, 0.7, 1, 1'b0, -1, -1, 0);
        check_inside();

        // a long hold with cal_req high
        recalibrate(-2.2, 0.7, 0, 1'b1, -1, -1, LONG_HOLD);

        // a long hold after reset
        calibrate(-2.2, 0.7, -1, -1, LONG_HOLD);

        check(a_phase[0] > 0 && a_phase[1] > 0, "search A never met one of the phases");

        $display("runs = %0d", runs);
        $display("requests = %0d", requests);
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
