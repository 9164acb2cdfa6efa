`timescale 1ns/1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       swap,
    output logic       strobe,
    output logic       done,
    output logic       sat
);

    localparam logic [5:0] MID_CODE    = 6'd32;
    localparam logic [4:0] WAIT_CYCLES = 5'd16;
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

    state_t     state;
    logic [4:0] step;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic [5:0] result_a;

    // a high comparator output means the output is too positive; with the
    // inputs swapped its answer is inverted
    logic       too_positive;
    logic [5:0] bit_mask;
    logic [5:0] resolved;
    logic [6:0] sum;

    assign too_positive = cmp ^ swap;
    assign bit_mask     = 6'd1 << bit_index;
    assign resolved     = too_positive ? (code & ~bit_mask) : code;
    assign sum          = {1'b0, result_a} + {1'b0, resolved} + 7'd1;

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
        end else begin
            case (state)
                WAIT: begin
                    if (step == WAIT_CYCLES) begin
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
                            trim  <= sum[6:1];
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

                FINISHED: ;

                default: state <= WAIT;
            endcase
        end
    end

endmodule
