// ==========================================================================
//  d3l_stage_tb.v : four-phase dual-spacer testbench of d3l_stage
// ==========================================================================
`timescale 1ns / 1ps

module d3l_stage_tb;

    // ----------------------------------------------------------------------
    //  Handshake timing and length
    // ----------------------------------------------------------------------
    localparam real    STEP    = 0.01;   // ns, done is polled at this interval
    localparam integer LIMIT   = 2000;   // steps before a time-out
    localparam real    STAGGER = 10.0;   // ns between input pairs
    localparam integer TOKENS  = 32;
    localparam integer SHOWN   = 20;     // errors printed in full
    localparam real    RESET   = 10.0;   // ns of reset, and of KI before its release

    // ----------------------------------------------------------------------
    //  Stage under test
    // ----------------------------------------------------------------------
    // Pair i carries bit i of the value {a[1], a[0], b[1], b[0]}, and ko[i]
    // is the completion of its register bit
    reg  [3:0] in_t, in_f;
    reg        ki, rst;
    wire [3:0] ko;
    wire [1:0] and_t, and_f, or_t, or_f, xor_t, xor_f;
    wire       vote_t, vote_f, carry_t, carry_f, done;

    d3l_stage dut (
        .a_t     (in_t[3:2]),
        .a_f     (in_f[3:2]),
        .b_t     (in_t[1:0]),
        .b_f     (in_f[1:0]),
        .ki      (ki),
        .rst     (rst),
        .ko      (ko),
        .and_t   (and_t),
        .and_f   (and_f),
        .or_t    (or_t),
        .or_f    (or_f),
        .vote_t  (vote_t),
        .vote_f  (vote_f),
        .xor_t   (xor_t),
        .xor_f   (xor_f),
        .carry_t (carry_t),
        .carry_f (carry_f),
        .done    (done)
    );

    localparam integer PAIRS = 8;
    wire [PAIRS-1:0] out_t = {carry_t, xor_t, vote_t, or_t, and_t};
    wire [PAIRS-1:0] out_f = {carry_f, xor_f, vote_f, or_f, and_f};
    string out_name [PAIRS] = '{"and[0]", "and[1]", "or[0]", "or[1]", "vote", "xor[0]", "xor[1]", "carry"};

    // ----------------------------------------------------------------------
    //  Completion edges
    // ----------------------------------------------------------------------
    integer  rises = 0, falls = 0, errors = 0, token = -1;
    reg      done_seen = 1'bx;
    reg      counting  = 1'b0;
    realtime done_edge = 0, input_last = 0;
    string   phase = "reset";
    reg      timed_out = 1'b0;
    string   sdf_file = "";

    always @(done) begin
        if (done_seen === 1'b0 && done === 1'b1)
            rises = rises + 1;
        if (done_seen === 1'b1 && done === 1'b0)
            falls = falls + 1;
        if (counting && done !== 1'b0 && done !== 1'b1)
            error($sformatf("done went to %b", done));
        done_seen = done;
        done_edge = $realtime;
    end

    always @(ko)
        if (counting && ^ko === 1'bx)
            error($sformatf("ko went to %b", ko));

    // ----------------------------------------------------------------------
    //  Reporting
    // ----------------------------------------------------------------------
    task automatic error(input string message);
        errors = errors + 1;
        if (errors <= SHOWN && token < 0)
            $display("d3l_stage_tb: %s at %.3f ns: %s", phase, $realtime, message);
        else if (errors <= SHOWN)
            $display("d3l_stage_tb: token %0d %s at %.3f ns: %s", token, phase, $realtime, message);
    endtask

    task automatic show;
        $display("d3l_stage_tb: a_t %b a_f %b b_t %b b_f %b ki %b ko %b",
                 in_t[3:2], in_f[3:2], in_t[1:0], in_f[1:0], ki, ko);
        $display("d3l_stage_tb: and_t %b and_f %b or_t %b or_f %b vote_t %b vote_f %b",
                 and_t, and_f, or_t, or_f, vote_t, vote_f);
        $display("d3l_stage_tb: xor_t %b xor_f %b carry_t %b carry_f %b done %b",
                 xor_t, xor_f, carry_t, carry_f, done);
    endtask

    task automatic finish(input integer tokens_run);
        string delays;
        delays = "";
        if (sdf_file != "")
            delays = {" with ", sdf_file};
        if (tokens_run == TOKENS)
            $display("d3l_stage_tb: %0d tokens, %0d errors%s", TOKENS, errors, delays);
        else
            $display("d3l_stage_tb: %0d of %0d tokens, %0d errors%s", tokens_run, TOKENS, errors, delays);
        if (errors != 0)
            $fatal(1, "d3l_stage_tb: failed");
        $finish(0);
    endtask

    // ----------------------------------------------------------------------
    //  Handshake
    // ----------------------------------------------------------------------
    // The pairs change one at a time, starting from pair first, so that
    // completion is seen to wait for the last of them. STAGGER is longer than
    // a slowed output gate (5 ns in block/slow/) and the completion tree.
    task automatic apply(input [3:0] rail_t, input [3:0] rail_f, input integer first);
        integer k, pair;
        for (k = 0; k < 4; k = k + 1) begin
            if (k > 0)
                #(STAGGER);
            pair = (first + k) % 4;
            in_t[pair] = rail_t[pair];
            in_f[pair] = rail_f[pair];
        end
        input_last = $realtime;
    endtask

    // The poll reads done_seen, not done, because done can change in the
    // same time step as the poll wakes, before the edge has been counted.
    // The register bits must show the capture on ko as well.
    task automatic await(input logic level);
        integer steps;
        for (steps = 0; (done_seen !== level || ko !== {4{level}}) && steps < LIMIT; steps = steps + 1)
            #(STEP);
        timed_out = done_seen !== level || ko !== {4{level}};
        if (timed_out)
            error($sformatf("time-out, done is %b and ko %b after %0d steps", done_seen, ko, LIMIT));
        else if (done_edge < input_last)
            error($sformatf("done changed at %.3f ns, before the last input", done_edge));
    endtask

    // KI = !ps, where ps is the last spacer the registers took: they pass a
    // rising wave after the all-zero spacer and a falling one after the
    // all-one spacer
    task automatic took_spacer(input logic level);
        ki = !level;
    endtask

    // A time-out ends the run once the outputs have been checked and shown
    task automatic stop_on_time_out;
        if (timed_out) begin
            show;
            finish(token < 0 ? 0 : token);
        end
    endtask

    // ----------------------------------------------------------------------
    //  Checks
    // ----------------------------------------------------------------------
    task automatic check_spacer(input logic level);
        integer i;
        for (i = 0; i < PAIRS; i = i + 1)
            if (out_t[i] !== level || out_f[i] !== level)
                error($sformatf("%s is %b%b, not the spacer %b%b",
                                out_name[i], out_t[i], out_f[i], level, level));
    endtask

    task automatic check_data(input [3:0] value);
        logic [1:0]       a, b;
        logic [2:0]       sum;
        logic [PAIRS-1:0] expect_t;
        integer           i;
        a = value[3:2];
        b = value[1:0];
        sum = a + b;
        expect_t = {sum[2], a ^ b, (a[1] + a[0] + b[1] + b[0]) >= 3, a | b, a & b};
        for (i = 0; i < PAIRS; i = i + 1)
            if ((out_t[i] ^ out_f[i]) !== 1'b1)
                error($sformatf("%s is %b%b, not data", out_name[i], out_t[i], out_f[i]));
            else if (out_t[i] !== expect_t[i])
                error($sformatf("%s is %b for a %b b %b, expected %b",
                                out_name[i], out_t[i], a, b, expect_t[i]));
    endtask

    task automatic check_count(input integer rises_expected, input integer falls_expected);
        if (!timed_out && (rises != rises_expected || falls != falls_expected))
            error($sformatf("done rose %0d and fell %0d times, expected %0d and %0d",
                            rises, falls, rises_expected, falls_expected));
    endtask

    // ----------------------------------------------------------------------
    //  Tokens
    // ----------------------------------------------------------------------
    // Token t carries the value (t + t/16) mod 16 after the all-zero spacer
    // when t is even and the all-one spacer when t is odd. The second pass
    // is shifted by one, so every value follows each kind of spacer.
    logic [3:0] value;
    logic       level;
    integer     first;

    initial begin
        // Slowed gates from +sdf=FILE
        if ($value$plusargs("sdf=%s", sdf_file))
            $sdf_annotate(sdf_file, dut);

        // Reset, every other state unknown
        // KI rises before rst falls, because D = KI = 0 would clear reg_b1's
        // DATA0 as soon as its reset let go.
        rst  = 1'b1;
        ki   = 1'b0;
        in_t = 4'b0000;
        in_f = 4'b0000;
        #(RESET);
        took_spacer(1'b0);
        #(RESET);
        rst = 1'b0;
        #(STAGGER);
        if (ko !== 4'b1101) begin
            error($sformatf("ko is %b after reset, expected 1101 (b[1] holds DATA0)", ko));
            show;
        end

        // Warm-up: the all-one spacer settles the C-elements, then one value
        phase = "warm-up";
        in_t = 4'b1111;
        in_f = 4'b1111;
        await(1'b1);
        stop_on_time_out;
        took_spacer(1'b1);
        apply(4'b0000, 4'b1111, 0);
        await(1'b0);
        stop_on_time_out;
        rises    = 0;
        falls    = 0;
        counting = 1'b1;

        for (token = 0; token < TOKENS; token = token + 1) begin
            value = (token + token / 16) % 16;
            level = token % 2;
            first = (token / 2) % 4;

            phase = level ? "all-one spacer" : "all-zero spacer";
            apply({4{level}}, {4{level}}, first);
            await(1'b1);
            check_spacer(level);
            check_count(token + 1, token);
            stop_on_time_out;
            took_spacer(level);

            phase = $sformatf("value %h", value);
            apply(value, ~value, first);
            await(1'b0);
            check_data(value);
            check_count(token + 1, token + 1);
            stop_on_time_out;
        end

        // Late edges of the last token
        phase = "end";
        token = TOKENS - 1;
        #(LIMIT * STEP);
        check_count(TOKENS, TOKENS);
        finish(TOKENS);
    end

endmodule
