// ==========================================================================
//  pipeline_tb.v : three-stage register pipeline on the cell models
// ==========================================================================
`timescale 1ns / 1ps

// Rails of a 2-bit word, index 2 * bit + rail: {b1.Q1, b1.Q0, b0.Q1, b0.Q0}.
// DATA0 of a bit is Q0 = 1, Q1 = 0.

// --------------------------------------------------------------------------
//  One stage's handshake: word completion, last spacer and KI
// --------------------------------------------------------------------------
module pipeline_control #(
    parameter real PS_DELAY = 0.5,
    parameter real KI_DELAY = 0.2
) (
    input            rst,
    input      [1:0] bit_ko,
    input      [3:0] rails,
    input            kn,
    output           ko,
    output reg       ps,
    output reg       ki
);

    // Word completion
    th22_1 completion (.A(bit_ko[0]), .B(bit_ko[1]), .Y(ko));

    // Last spacer held, a C-element of every rail
    // Unknown rails make ps unknown only where they could move it. A hold
    // schedules nothing, so that a move still in flight is not undone.
    always @(rails or rst) begin : last_spacer
        integer k;
        reg     zero, one;
        zero = 1'b0;
        one  = 1'b0;
        for (k = 0; k < 4; k = k + 1) begin
            zero = zero | (rails[k] === 1'b0);
            one  = one  | (rails[k] === 1'b1);
        end
        if (rst)
            ps <= #(PS_DELAY) 1'b0;
        else if (rails === 4'b1111)
            ps <= #(PS_DELAY) 1'b1;
        else if (rails === 4'b0000)
            ps <= #(PS_DELAY) 1'b0;
        else if (!(zero && one) && !(one && ps === 1'b1) && !(zero && ps === 1'b0))
            ps <= #(PS_DELAY) 1'bx;
    end

    // KI from the word, held at 0 in reset
    // At a complete spacer level is the rails' own value, and part-way or on
    // data it is ps. A single rail in its place moves with its own bit as the
    // word leaves a spacer and closes KI on a bit still waiting for data. The
    // delay is transport (a non-blocking assignment), so that a pulse of the
    // expression reaches the registers and is not swallowed.
    wire level = &rails | (ps & |rails);
    always @(ko or kn or level or ps or rst)
        ki <= #(KI_DELAY) rst ? 1'b0 : (ko ? (kn ^ level) : (!kn ^ ps));

endmodule

// --------------------------------------------------------------------------
//  Testbench
// --------------------------------------------------------------------------
module pipeline_tb;

    // ----------------------------------------------------------------------
    //  Timing and length
    // ----------------------------------------------------------------------
    localparam real    STEP        = 0.1;    // ns between polls of the sink
    localparam integer LIMIT       = 1000;   // polls without a token before a stall
    localparam real    RESET_TIME  = 20.0;
    localparam real    FAST        = 0.5;    // ns, source's or sink's response
    localparam real    SLOW        = 3.0;
    localparam real    WIRE        = 0.05;   // every D and KI wire
    localparam real    SKEW        = 3.0;    // added to the late D wires of a skewed run
    localparam real    KI_SKEW     = 2.0;    // added to the late KI wires
    localparam integer TOKENS      = 32;     // after the reset token
    localparam integer SHOWN       = 20;     // errors printed in full

    // ----------------------------------------------------------------------
    //  Pipeline
    // ----------------------------------------------------------------------
    reg               rst;
    reg        [3:0]  source;
    wire [3:1] [3:0]  q;                  // each stage's rails
    wire [3:1] [3:0]  d_early;            // each stage's D before its wires
    reg  [3:1] [3:0]  d;                  // D at the register pins
    wire [3:1] [1:0]  bit_ko;
    wire [3:1]        ko, ps, ki_out;
    reg  [3:1] [1:0]  ki;                 // KI at each bit's pin
    wire [3:1]        kn;
    reg               sink_ack;

    assign d_early[1] = source;
    assign d_early[2] = q[1];
    assign d_early[3] = q[2];
    assign kn         = {sink_ack, ko[3], ko[2]};

    // Stage 1 holds the first token, DATA0 on both bits, from reset
    d3lreg_rd0_1 stage1_bit0 (.D0(d[1][0]), .D1(d[1][1]), .KI(ki[1][0]), .RST(rst),
                              .KO(bit_ko[1][0]), .Q0(q[1][0]), .Q1(q[1][1]));
    d3lreg_rd0_1 stage1_bit1 (.D0(d[1][2]), .D1(d[1][3]), .KI(ki[1][1]), .RST(rst),
                              .KO(bit_ko[1][1]), .Q0(q[1][2]), .Q1(q[1][3]));

    // Stage 2 resets to the all-zero spacer
    d3lreg_r0_1  stage2_bit0 (.D0(d[2][0]), .D1(d[2][1]), .KI(ki[2][0]), .RST(rst),
                              .KO(bit_ko[2][0]), .Q0(q[2][0]), .Q1(q[2][1]));
    d3lreg_r0_1  stage2_bit1 (.D0(d[2][2]), .D1(d[2][3]), .KI(ki[2][1]), .RST(rst),
                              .KO(bit_ko[2][1]), .Q0(q[2][2]), .Q1(q[2][3]));

    // Stage 3 takes the all-zero spacer in reset from D = KI = 0
    d3lreg_1     stage3_bit0 (.D0(d[3][0]), .D1(d[3][1]), .KI(ki[3][0]),
                              .KO(bit_ko[3][0]), .Q0(q[3][0]), .Q1(q[3][1]));
    d3lreg_1     stage3_bit1 (.D0(d[3][2]), .D1(d[3][3]), .KI(ki[3][1]),
                              .KO(bit_ko[3][1]), .Q0(q[3][2]), .Q1(q[3][3]));

    genvar s, i;
    generate
        for (s = 1; s <= 3; s = s + 1) begin : stage
            pipeline_control control (.rst(rst), .bit_ko(bit_ko[s]), .rails(q[s]), .kn(kn[s]),
                                      .ko(ko[s]), .ps(ps[s]), .ki(ki_out[s]));

            // Wires, transport delays
            for (i = 0; i < 4; i = i + 1) begin : d_pin
                always @(d_early[s][i])
                    d[s][i] <= #(data_wire(i / 2)) d_early[s][i];
            end
            for (i = 0; i < 2; i = i + 1) begin : ki_pin
                always @(ki_out[s])
                    ki[s][i] <= #(ki_wire(i)) ki_out[s];
            end
        end
    endgenerate

    // ----------------------------------------------------------------------
    //  Skew
    // ----------------------------------------------------------------------
    // +skew=data delays bit 1's D at every stage. +skew=ki delays bit 0's KI,
    // and every D wire by more. A register's KI changes when its own word
    // completes on data, and it must reach every bit before the upstream
    // stage's next spacer reaches D, or that spacer is taken at once.
    string skew = "none";

    function automatic real data_wire(input integer bit_index);
        if (skew == "data")
            return bit_index == 1 ? WIRE + SKEW : WIRE;
        return skew == "ki" ? WIRE + SKEW : WIRE;
    endfunction

    function automatic real ki_wire(input integer bit_index);
        return (skew == "ki" && bit_index == 0) ? WIRE + KI_SKEW : WIRE;
    endfunction

    // ----------------------------------------------------------------------
    //  Reporting
    // ----------------------------------------------------------------------
    integer  errors   = 0;
    integer  taken    = 0;                // tokens seen at the sink
    reg      counting = 1'b0;
    integer  holds    = 0;
    realtime hold_longest = 0;

    task automatic error(input string message);
        errors = errors + 1;
        if (errors <= SHOWN)
            $display("pipeline_tb: token %0d at %.3f ns: %s", taken, $realtime, message);
    endtask

    task automatic show;
        integer k;
        for (k = 1; k <= 3; k = k + 1)
            $display("pipeline_tb: stage %0d rails %b D %b KI %b KO %b KN %b ps %b",
                     k, q[k], d[k], ki[k], ko[k], kn[k], ps[k]);
    endtask

    task automatic finish;
        string count;
        if (taken == TOKENS + 1)
            count = $sformatf("%0d tokens", taken);
        else
            count = $sformatf("%0d of %0d tokens", taken, TOKENS + 1);
        $display("pipeline_tb: %s, %0d errors, skew %s, %0d holds, longest %.2f ns",
                 count, errors, skew, holds, hold_longest);
        if (errors != 0)
            $fatal(1, "pipeline_tb: failed");
        $finish(0);
    endtask

    // ----------------------------------------------------------------------
    //  Tokens
    // ----------------------------------------------------------------------
    // Token 0 is stage 1's reset value. Token t follows the all-one spacer
    // when t is odd and the all-zero spacer when t is even, and carries
    // (t + t/8) mod 4, so that every value follows each kind of spacer.
    function automatic [1:0] value_of(input integer t);
        return t == 0 ? 2'd0 : (t + t / 8) % 4;
    endfunction

    function automatic [3:0] rails_of(input [1:0] value);
        return {value[1], !value[1], value[0], !value[0]};
    endfunction

    function automatic string kind_of(input [1:0] pair);
        case (pair)
            2'b00:        return "the all-zero spacer";
            2'b11:        return "the all-one spacer";
            2'b01, 2'b10: return "data";
            default:      return $sformatf("%b", pair);
        endcase
    endfunction

    // ----------------------------------------------------------------------
    //  Sink: every value in order
    // ----------------------------------------------------------------------
    // Its completion follows stage 3's, and it reads each word as stage 3
    // completes on data. The source is slow and the sink fast for the first
    // half of the tokens, so that stages wait for data, and the other way
    // round for the second half, so that every stage holds a token while its
    // D waits.
    always @(ko[3]) begin : sink
        reg [1:0] value;
        if (counting && ko[3] === 1'b0) begin
            value = {q[3][3], q[3][1]};
            if ((q[3][1] ^ q[3][0]) !== 1'b1 || (q[3][3] ^ q[3][2]) !== 1'b1)
                error($sformatf("stage 3 completed on %b, not data", q[3]));
            else if (taken > TOKENS)
                error($sformatf("token %0d arrived, after the last", taken));
            else if (value !== value_of(taken))
                error($sformatf("stage 3 gave %0d, expected %0d", value, value_of(taken)));
            taken = taken + 1;
        end
        sink_ack <= #(taken <= TOKENS / 2 ? FAST : SLOW) ko[3];
    end

    // ----------------------------------------------------------------------
    //  Rail pairs: spacers alternate, data between them
    // ----------------------------------------------------------------------
    // Pair p is bit p % 2 of stage p / 2 + 1. A spacer must follow data and be
    // the other spacer than the last one; data must follow a spacer, and a
    // pair that leaves data in the time step it entered it has gone from
    // spacer to spacer.
    localparam integer PAIRS = 6;
    wire [2*PAIRS-1:0] pair_rails = {q[3], q[2], q[1]};
    reg  [1:0]         pair_last   [PAIRS];
    reg                spacer_last [PAIRS];
    realtime           data_since  [PAIRS];
    integer            data_count  [PAIRS];

    task automatic pair_move(input integer p, input [1:0] now);
        string where;
        where = $sformatf("stage %0d bit %0d", p / 2 + 1, p % 2);
        if (now !== 2'b00 && now !== 2'b11 && now !== 2'b01 && now !== 2'b10) begin
            error($sformatf("%s went to %b", where, now));
        end else if (now == 2'b01 || now == 2'b10) begin
            if (pair_last[p] == 2'b01 || pair_last[p] == 2'b10)
                error($sformatf("%s went from data %b to data %b", where, pair_last[p], now));
            data_since[p] = $realtime;
            data_count[p] = data_count[p] + 1;
        end else if (pair_last[p] == 2'b00 || pair_last[p] == 2'b11) begin
            error($sformatf("%s went from %s to %s", where, kind_of(pair_last[p]), kind_of(now)));
        end else begin
            if (data_since[p] == $realtime)
                error($sformatf("%s passed through data %b to %s in no time",
                                where, pair_last[p], kind_of(now)));
            if (now[0] === spacer_last[p])
                error($sformatf("%s took %s twice in a row", where, kind_of(now)));
            spacer_last[p] = now[0];
        end
        pair_last[p] = now;
    endtask

    generate
        for (i = 0; i < PAIRS; i = i + 1) begin : pair_check
            always @(pair_rails[2*i+1 -: 2])
                if (counting)
                    pair_move(i, pair_rails[2*i+1 -: 2]);
        end
    endgenerate

    // ----------------------------------------------------------------------
    //  Register rails: a rail moves only when D and KI agree with it
    // ----------------------------------------------------------------------
    // A hold is a stretch in which a rail's D and KI disagree, which the
    // register must ride out; the count and the longest are printed.
    localparam integer RAILS = 12;
    wire [RAILS-1:0] rail_q  = {q[3], q[2], q[1]};
    wire [RAILS-1:0] rail_d  = {d[3], d[2], d[1]};
    wire [RAILS-1:0] rail_ki = {ki[3][1], ki[3][1], ki[3][0], ki[3][0],
                                ki[2][1], ki[2][1], ki[2][0], ki[2][0],
                                ki[1][1], ki[1][1], ki[1][0], ki[1][0]};
    realtime hold_since [RAILS];

    generate
        for (i = 0; i < RAILS; i = i + 1) begin : rail_check
            always @(rail_q[i])
                if (counting && (rail_d[i] !== rail_q[i] || rail_ki[i] !== rail_q[i]))
                    error($sformatf("stage %0d rail %0d went to %b with D %b and KI %b",
                                    i / 4 + 1, i % 4, rail_q[i], rail_d[i], rail_ki[i]));
            always @(rail_d[i] or rail_ki[i])
                if (counting && rail_d[i] !== rail_ki[i] && hold_since[i] < 0) begin
                    hold_since[i] = $realtime;
                    holds = holds + 1;
                end else if (rail_d[i] === rail_ki[i] && hold_since[i] >= 0) begin
                    if ($realtime - hold_since[i] > hold_longest)
                        hold_longest = $realtime - hold_since[i];
                    hold_since[i] = -1;
                end
        end
    endgenerate

    // ----------------------------------------------------------------------
    //  Source: stage 1's D, four-phase on stage 1's KO
    // ----------------------------------------------------------------------
    initial begin : feed
        integer t;
        source = rails_of(value_of(0));
        wait (rst === 1'b0);
        for (t = 1; t <= TOKENS + 1; t = t + 1) begin
            wait (ko[1] === 1'b0);
            #(t < TOKENS / 2 ? SLOW : FAST);
            source = {4{t % 2 == 1}};
            if (t > TOKENS)
                disable feed;
            wait (ko[1] === 1'b1);
            #(t < TOKENS / 2 ? SLOW : FAST);
            source = rails_of(value_of(t));
        end
    end

    // ----------------------------------------------------------------------
    //  Run
    // ----------------------------------------------------------------------
    initial begin : run
        integer polls, seen, k;
        if ($value$plusargs("skew=%s", skew) && skew != "none" && skew != "data" && skew != "ki")
            $fatal(1, "pipeline_tb: +skew=%s is not none, data or ki", skew);
        for (k = 0; k < RAILS; k = k + 1)
            hold_since[k] = -1;

        // Reset with every other state unknown
        rst = 1'b1;
        #(RESET_TIME);
        // Stage 1's pairs start on the reset token
        for (k = 0; k < PAIRS; k = k + 1) begin
            pair_last[k]   = pair_rails[2*k+1 -: 2];
            spacer_last[k] = 1'b0;
            data_since[k]  = -1;
            data_count[k]  = (k < 2) ? 1 : 0;
        end
        if (q !== {4'b0000, 4'b0000, rails_of(value_of(0))}) begin
            error("reset left the stages in another state");
            show;
        end
        counting = 1'b1;
        rst = 1'b0;

        // Tokens at the sink, the reset token first
        polls = 0;
        seen  = 0;
        while (taken <= TOKENS && polls < LIMIT) begin
            #(STEP);
            polls = (taken == seen) ? polls + 1 : 0;
            seen  = taken;
        end
        if (taken <= TOKENS) begin
            error($sformatf("stalled, no token for %0d polls", LIMIT));
            show;
            finish;
        end

        // Nothing more may arrive
        #(LIMIT * STEP);
        for (k = 0; k < PAIRS; k = k + 1)
            if (data_count[k] != TOKENS + 1)
                error($sformatf("stage %0d bit %0d held %0d data tokens, expected %0d",
                                k / 2 + 1, k % 2, data_count[k], TOKENS + 1));
        finish;
    end

endmodule
