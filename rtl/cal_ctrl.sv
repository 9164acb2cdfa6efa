`timescale 1ns/1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_req,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       swap,
    output logic       strobe,
    output logic       done,
    output logic       sat
);

    localparam logic [5:0] MID_CODE    = 6'd32;
    // the start's own edge is the first of the 16 waiting cycles
    localparam logic [4:0] WAIT_LAST   = 5'd15;
    localparam logic [4:0] STROBE_STEP = 5'd7;
    localparam logic [4:0] DECIDE_STEP = 5'd8;
    localparam logic [4:0] NEXT_STEP   = 5'd9;

    typedef enum logic [2:0] {
        WAIT,
        SEARCH_A,
        GAP,
        SEARCH_B,
        FINISHED
    } state_t;

    // reset synchroniser: asynchronous assert, release on the second edge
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

    // request synchroniser (two flops) and the last synchronised value for its rising edge;
    // released is high from the first edge after reset's release
    logic req_meta, req_sync, req_last, released;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
            req_last <= 1'b0;
            released <= 1'b0;
        end else begin
            req_meta <= cal_req;
            req_sync <= req_meta;
            req_last <= req_sync;
            released <= 1'b1;
        end
    end

    state_t     state;
    logic [4:0] step;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic [5:0] result_a;

    // One synchronous start for reset's release and for a request. Both are counted alike: rst_n
    // (or cal_req) rises between edges; edge 1 is the first rising edge after it; edge 2 releases
    // the reset synchroniser (or raises req_sync); edge 3 is the start, where done falls after a
    // request; done rises on edge 139. A request is judged at its start's edge: taken if done is
    // high there (so also one raised in the two cycles before done's edge), dropped otherwise and
    // not kept for later, so a request made during a calibration is ignored and one held high
    // recalibrates once. Reset holds every register at the start's values and the start loads
    // them again, so a recalibration waits, searches A with SWAP low, idles a cycle and searches
    // B as after reset, whatever the last calibration left. The trim code is mid code 32 from
    // the start, as from reset: it is search A's first trial code, so the 16-cycle wait is also
    // that trial's settling, and no search starts from the code that the last one loaded.
    logic start;

    assign start = !released || (req_sync && !req_last && done);

    // a high comparator output means the output is too positive; with the
    // inputs swapped its answer is inverted
    logic       too_positive;
    logic [5:0] bit_mask;
    logic [5:0] resolved;
    logic [5:0] mean;

    assign too_positive = cmp ^ swap;
    assign bit_mask     = 6'd1 << bit_index;
    assign resolved     = too_positive ? (code & ~bit_mask) : code;
    assign mean         = 6'((7'(result_a) + 7'(resolved) + 7'd1) >> 1);

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state     <= WAIT;
            step      <= '0;
            bit_index <= 3'd5;
            code      <= MID_CODE;
            result_a  <= '0;
            trim      <= MID_CODE;
            swap      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
            sat       <= 1'b0;
        end else if (start) begin
            // the values that reset holds, every register
            state     <= WAIT;
            step      <= '0;
            bit_index <= 3'd5;
            code      <= MID_CODE;
            result_a  <= '0;
            trim      <= MID_CODE;
            swap      <= 1'b0;
            strobe    <= 1'b0;
            done      <= 1'b0;
            sat       <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    if (step == WAIT_LAST) begin
                        state <= SEARCH_A;
                        step  <= '0;
                    end else begin
                        step <= step + 5'd1;
                    end
                end

                SEARCH_A, SEARCH_B: begin
                    step <= step + 5'd1;

                    if (step == STROBE_STEP)
                        strobe <= 1'b1;

                    if (step == DECIDE_STEP) begin
                        strobe <= 1'b0;
                        code   <= resolved;
                        trim   <= resolved;

                        // the last decision of search B loads the mean at once
                        if (state == SEARCH_B && bit_index == 3'd0) begin
                            state <= FINISHED;
                            trim  <= mean;
                            done  <= 1'b1;
                            sat   <= (result_a == 6'd0) || (result_a == 6'd63) ||
                                     (resolved == 6'd0) || (resolved == 6'd63);
                        end
                    end

                    if (step == NEXT_STEP) begin
                        step <= '0;
                        if (bit_index == 3'd0) begin
                            state    <= GAP;
                            result_a <= code;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            code      <= code | (bit_mask >> 1);
                            trim      <= code | (bit_mask >> 1);
                        end
                    end
                end

                // one idle cycle puts search B on the other phase of the
                // array's mid-scale alternation
                GAP: begin
                    state     <= SEARCH_B;
                    swap      <= 1'b1;
                    bit_index <= 3'd5;
                    code      <= MID_CODE;
                    trim      <= MID_CODE;
                end

                // idle until reset or a request's start
                FINISHED: ;

                default: state <= WAIT;
            endcase
        end
    end

endmodule
