// ==========================================================================
//  d3l_stage.v : dual-rail AND, OR and vote stage with completion
// ==========================================================================
// Each bit X travels on two rails, X_t (true) and X_f (false). Spacers are
// all-zero and all-one in turn; a data value raises exactly one rail of a pair
// from the all-zero spacer, or lowers one from the all-one spacer.
`timescale 1ns / 1ps

module d3l_stage (
    input  [1:0] a_t,
    input  [1:0] a_f,
    input  [1:0] b_t,
    input  [1:0] b_f,
    output [1:0] and_t,
    output [1:0] and_f,
    output [1:0] or_t,
    output [1:0] or_f,
    output       vote_t,
    output       vote_f,
    output       done
);

    wire two_f, pair_f;
    wire [8:0] spacer;
    wire [3:0] level1;
    wire [1:0] level2;
    wire       level3;

    // AND of each bit
    d3l22_1    and_t0 (.A(a_t[0]), .B(b_t[0]), .Y(and_t[0]));
    d3l34w22_1 and_f0 (.A(a_f[0]), .B(b_f[0]), .C(a_t[0]), .D(b_t[0]), .Y(and_f[0]));
    d3l22_1    and_t1 (.A(a_t[1]), .B(b_t[1]), .Y(and_t[1]));
    d3l34w22_1 and_f1 (.A(a_f[1]), .B(b_f[1]), .C(a_t[1]), .D(b_t[1]), .Y(and_f[1]));

    // OR of each bit: the AND with the rails swapped
    d3l34w22_1 or_t0 (.A(a_t[0]), .B(b_t[0]), .C(a_f[0]), .D(b_f[0]), .Y(or_t[0]));
    d3l22_1    or_f0 (.A(a_f[0]), .B(b_f[0]), .Y(or_f[0]));
    d3l34w22_1 or_t1 (.A(a_t[1]), .B(b_t[1]), .C(a_f[1]), .D(b_f[1]), .Y(or_t[1]));
    d3l22_1    or_f1 (.A(a_f[1]), .B(b_f[1]), .Y(or_f[1]));

    // Vote: three or more of the four input bits are 1
    // The false rail is two or more of the four false rails:
    // a_f[1] a_f[0] + (a_f[1] + a_f[0])(b_f[1] + b_f[0]) + b_f[1] b_f[0]
    d3l34_1    vote_t0 (.A(a_t[1]), .B(a_t[0]), .C(b_t[1]), .D(b_t[0]), .Y(vote_t));
    d3l34w22_1 vote_f0 (.A(a_f[1]), .B(a_f[0]), .C(b_f[1]), .D(b_f[0]), .Y(two_f));
    d3l22_1    vote_f1 (.A(b_f[1]), .B(b_f[0]), .Y(pair_f));
    d3l34w22_1 vote_f2 (.A(two_f), .B(pair_f), .C(two_f), .D(pair_f), .Y(vote_f));

    // Completion: 1 on a spacer, 0 on data, for every rail pair
    xnor2_1 done_a0 (.A(a_t[0]), .B(a_f[0]), .Y(spacer[0]));
    xnor2_1 done_a1 (.A(a_t[1]), .B(a_f[1]), .Y(spacer[1]));
    xnor2_1 done_b0 (.A(b_t[0]), .B(b_f[0]), .Y(spacer[2]));
    xnor2_1 done_b1 (.A(b_t[1]), .B(b_f[1]), .Y(spacer[3]));
    xnor2_1 done_and0 (.A(and_t[0]), .B(and_f[0]), .Y(spacer[4]));
    xnor2_1 done_and1 (.A(and_t[1]), .B(and_f[1]), .Y(spacer[5]));
    xnor2_1 done_or0 (.A(or_t[0]), .B(or_f[0]), .Y(spacer[6]));
    xnor2_1 done_or1 (.A(or_t[1]), .B(or_f[1]), .Y(spacer[7]));
    xnor2_1 done_vote (.A(vote_t), .B(vote_f), .Y(spacer[8]));

    // C-element tree
    th22_1 tree_0 (.A(spacer[0]), .B(spacer[1]), .Y(level1[0]));
    th22_1 tree_1 (.A(spacer[2]), .B(spacer[3]), .Y(level1[1]));
    th22_1 tree_2 (.A(spacer[4]), .B(spacer[5]), .Y(level1[2]));
    th22_1 tree_3 (.A(spacer[6]), .B(spacer[7]), .Y(level1[3]));
    th22_1 tree_4 (.A(level1[0]), .B(level1[1]), .Y(level2[0]));
    th22_1 tree_5 (.A(level1[2]), .B(level1[3]), .Y(level2[1]));
    th22_1 tree_6 (.A(level2[0]), .B(level2[1]), .Y(level3));
    th22_1 tree_7 (.A(level3), .B(spacer[8]), .Y(done));

endmodule
