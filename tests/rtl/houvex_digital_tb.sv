`timescale 1ns/1ps

// Bit-exact bench of houvex_digital against the Python reference's words (python/houvex/vectors.py).
// Each segment starts from reset. rst_n rises in a low phase; the synchroniser takes two rising
// edges and word 0 is taken on the third. Word n's din is set on the falling edge before the
// rising edge that takes it and its y (combinational, read inside the modulator) is compared a
// quarter period later, before that edge; its d and clip are compared a quarter period after the
// next falling edge, which launches d, before the rising edge on which the elements take it.
// The hold until done is in the expected words (vectors.py), not in this bench.
module houvex_digital_tb;

    localparam realtime PERIOD       = 50ns;
    localparam int      RESET_CYCLES = 4;
    localparam int      SYNC_EDGES   = 2;
    localparam int      SHOWN        = 10;  // mismatches printed in full

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic [15:0] din     = '0;
    logic        cal_req = 1'b0;
    logic        cmp     = 1'b0;  // low throughout: the searches end at 63 and 0, done at its fixed cycle
    logic [31:0] d;
    logic [5:0]  trim;
    logic        swap, strobe, done, sat, clip;

    houvex_digital dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .din    (din),
        .cal_req(cal_req),
        .cmp    (cmp),
        .d      (d),
        .trim   (trim),
        .swap   (swap),
        .strobe (strobe),
        .done   (done),
        .sat    (sat),
        .clip   (clip)
    );

    always #(PERIOD / 2) clk = ~clk;

    int y_mismatches     = 0;
    int d_mismatches     = 0;
    int clip_mismatches  = 0;
    int d_rising_changes = 0;

    // d may change only on falling edges; a change while the clock is high (a rising-edge launch
    // lands in the same time step, after the edge) would race the elements' registers
    always @(d) begin
        if (rst_n === 1'b1 && clk !== 1'b0) begin
            d_rising_changes += 1;
            if (d_rising_changes <= SHOWN)
                $display("d changed at %0t with the clock high", $realtime);
        end
    end

    int    fd;
    string path;
    string line;
    string name;

    task automatic fail(input string text);
        $display("error: %s", text);
        $fatal(1);
    endtask

    typedef enum int {Y_WORD, D_WORD, CLIP_FLAG} kind_t;

    task automatic mismatch(input kind_t kind, input string segment_name, input int word,
                            input logic [31:0] seen, input logic [31:0] expected);
        int    count;
        string what;
        if (kind == Y_WORD) begin
            y_mismatches += 1;
            count = y_mismatches;
            what  = "y";
        end else if (kind == D_WORD) begin
            d_mismatches += 1;
            count = d_mismatches;
            what  = "d";
        end else begin
            clip_mismatches += 1;
            count = clip_mismatches;
            what  = "clip";
        end
        if (count <= SHOWN)
            $display("%s differs in %s word %0d: %h, expected %h", what, segment_name, word, seen,
                     expected);
    endtask

    task automatic run_segment(input string segment_name, input int words);
        logic [15:0] din_word;
        logic [7:0]  y_word;
        logic [0:0]  clip_word, clip_before;
        logic [31:0] d_word, d_before;
        int          done_edge;

        // reset asserted and released in low phases
        @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        din = '0;
        repeat (RESET_CYCLES) @(negedge clk);
        #(PERIOD / 8) rst_n = 1'b1;
        repeat (SYNC_EDGES) @(posedge clk);

        done_edge = -1;
        for (int n = 0; n < words; n++) begin
            if ($fscanf(fd, "%h %h %h %h", din_word, y_word, clip_word, d_word) != 4)
                fail($sformatf("%s word %0d of %0d is missing or unparsed in %s", segment_name, n,
                               words, path));
            @(negedge clk);
            din = din_word;
            #(PERIOD / 4);
            if (done === 1'b1 && done_edge < 0)
                done_edge = SYNC_EDGES + n;
            if (dut.u_mod.y !== y_word[5:0] || y_word[7:6] != 2'b00)
                mismatch(Y_WORD, segment_name, n, 32'(dut.u_mod.y), 32'(y_word));
            if (n > 0) begin
                if (d !== d_before)
                    mismatch(D_WORD, segment_name, n - 1, d, d_before);
                if (clip !== clip_before)
                    mismatch(CLIP_FLAG, segment_name, n - 1, 32'(clip), 32'(clip_before));
            end
            d_before    = d_word;
            clip_before = clip_word;
        end

        @(negedge clk);
        #(PERIOD / 4);
        if (d !== d_before)
            mismatch(D_WORD, segment_name, words - 1, d, d_before);
        if (clip !== clip_before)
            mismatch(CLIP_FLAG, segment_name, words - 1, 32'(clip), 32'(clip_before));
        $display("segment %s: %0d words, done rose on rising edge %0d after release",
                 segment_name, words, done_edge);
    endtask

    initial begin
        int segments, words, hold, ended;

        if (!$value$plusargs("vectors=%s", path))
            path = "build/rtl_exact/vectors.txt";
        fd = $fopen(path, "r");
        if (fd == 0)
            fail($sformatf("cannot open %s", path));

        segments = 0;
        ended    = 0;
        while (!ended) begin
            if ($fgets(line, fd) == 0)
                fail($sformatf("%s ends without its end line", path));
            if (line.len() == 0 || line == "\n" || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "segment %s %d %d", name, words, hold) == 3) begin
                run_segment(name, words);
                segments += 1;
            end else if ($sscanf(line, "end %d", words) == 1) begin
                if (words != segments || segments == 0)
                    fail($sformatf("%s lists %0d segments and holds %0d", path, words, segments));
                ended = 1;
            end else begin
                fail($sformatf("unparsed line in %s: %s", path, line));
            end
        end
        $fclose(fd);

        $display("segments = %0d", segments);
        $display("y_mismatches = %0d", y_mismatches);
        $display("d_mismatches = %0d", d_mismatches);
        $display("clip_mismatches = %0d", clip_mismatches);
        $display("d_rising_changes = %0d", d_rising_changes);
        $display("rtl_exact = %0d", y_mismatches + d_mismatches + clip_mismatches + d_rising_changes);
        $finish;
    end

endmodule
