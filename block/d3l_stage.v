// ==========================================================================
//  d3l_stage.v : registered dual-rail AND, OR, vote, XOR and carry stage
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
    input        ki,
    input        rst,
    output [3:0] ko,
    output [1:0] and_t,
    output [1:0] and_f,
    output [1:0] or_t,
    output [1:0] or_f,
    output       vote_t,
    output       vote_f,
    output [1:0] xor_t,
    output [1:0] xor_f,
    output       carry_t,
    output       carry_f,
    output       done
);

    wire [1:0] held_a_t, held_a_f, held_b_t, held_b_f;
    wire two_f, pair_f;
    wire [1:0] only_a, only_b, both, neither;
    wire [11:0] spacer;
    wire [3:0] level1;
    wire [1:0] level2;

    // Register stage, one bit a rail pair, ko in the order {a[1], a[0], b[1], b[0]}
    // Rail 0 of a register bit is the false rail, so reg_b1's reset value
    // DATA0 is b[1] = 0. reg_b0 resets to the all-zero spacer, and reg_a0
    // and reg_a1 take it from D = KI = 0 while rst is high.
    d3lreg_1     reg_a0 (.D0(a_f[0]), .D1(a_t[0]), .KI(ki), .KO(ko[2]), .Q0(held_a_f[0]), .Q1(held_a_t[0]));
    d3lreg_1     reg_a1 (.D0(a_f[1]), .D1(a_t[1]), .KI(ki), .KO(ko[3]), .Q0(held_a_f[1]), .Q1(held_a_t[1]));
    d3lreg_r0_1  reg_b0 (.D0(b_f[0]), .D1(b_t[0]), .KI(ki), .RST(rst), .KO(ko[0]), .Q0(held_b_f[0]), .Q1(held_b_t[0]));
    d3lreg_rd0_1 reg_b1 (.D0(b_f[1]), .D1(b_t[1]), .KI(ki), .RST(rst), .KO(ko[1]), .Q0(held_b_f[1]), .Q1(held_b_t[1]));

    // AND of each bit
    d3l22_1    and_t0 (.A(held_a_t[0]), .B(held_b_t[0]), .Y(and_t[0]));
    d3l34w22_1 and_f0 (.A(held_a_f[0]), .B(held_b_f[0]), .C(held_a_t[0]), .D(held_b_t[0]), .Y(and_f[0]));
    d3l22_1    and_t1 (.A(held_a_t[1]), .B(held_b_t[1]), .Y(and_t[1]));
    d3l34w22_1 and_f1 (.A(held_a_f[1]), .B(held_b_f[1]), .C(held_a_t[1]), .D(held_b_t[1]), .Y(and_f[1]));

    // OR of each bit: the AND with the rails swapped
    d3l34w22_1 or_t0 (.A(held_a_t[0]), .B(held_b_t[0]), .C(held_a_f[0]), .D(held_b_f[0]), .Y(or_t[0]));
    d3l22_1    or_f0 (.A(held_a_f[0]), .B(held_b_f[0]), .Y(or_f[0]));
    d3l34w22_1 or_t1 (.A(held_a_t[1]), .B(held_b_t[1]), .C(held_a_f[1]), .D(held_b_f[1]), .Y(or_t[1]));
    d3l22_1    or_f1 (.A(held_a_f[1]), .B(held_b_f[1]), .Y(or_f[1]));

    // Vote: three or more of the four input bits are 1
    // The false rail is two or more of the four false rails:
    // a_f[1] a_f[0] + (a_f[1] + a_f[0])(b_f[1] + b_f[0]) + b_f[1] b_f[0]
    d3l34_1    vote_t0 (.A(held_a_t[1]), .B(held_a_t[0]), .C(held_b_t[1]), .D(held_b_t[0]), .Y(vote_t));
    d3l34w22_1 vote_f0 (.A(held_a_f[1]), .B(held_a_f[0]), .C(held_b_f[1]), .D(held_b_f[0]), .Y(two_f));
    d3l22_1    vote_f1 (.A(held_b_f[1]), .B(held_b_f[0]), .Y(pair_f));
    d3l34w22_1 vote_f2 (.A(two_f), .B(pair_f), .C(two_f), .D(pair_f), .Y(vote_f));

    // XOR of each bit, the OR of two of the four products of the rails
    // The AND and OR gates already form a_t b_t and a_f b_f, but they are
    // not shared: each product drives one gate input, so that the four carry
    // like loads whichever one a token raises.
    // Going to the all-one spacer an OR rises with the first of its two
    // products, and leaving it an OR that stays 1 hides the fall of its other
    // product, so done does not wait for those edges. Each product must
    // settle within one handshake.
    d3l22_1    only_a0  (.A(held_a_t[0]), .B(held_b_f[0]), .Y(only_a[0]));
    d3l22_1    only_b0  (.A(held_a_f[0]), .B(held_b_t[0]), .Y(only_b[0]));
    d3l22_1    both0    (.A(held_a_t[0]), .B(held_b_t[0]), .Y(both[0]));
    d3l22_1    neither0 (.A(held_a_f[0]), .B(held_b_f[0]), .Y(neither[0]));
    d3l12_1    xor_t0   (.A(only_a[0]), .B(only_b[0]), .Y(xor_t[0]));
    d3l12_1    xor_f0   (.A(both[0]), .B(neither[0]), .Y(xor_f[0]));
    d3l22_1    only_a1  (.A(held_a_t[1]), .B(held_b_f[1]), .Y(only_a[1]));
    d3l22_1    only_b1  (.A(held_a_f[1]), .B(held_b_t[1]), .Y(only_b[1]));
    d3l22_1    both1    (.A(held_a_t[1]), .B(held_b_t[1]), .Y(both[1]));
    d3l22_1    neither1 (.A(held_a_f[1]), .B(held_b_f[1]), .Y(neither[1]));
    d3l12_1    xor_t1   (.A(only_a[1]), .B(only_b[1]), .Y(xor_t[1]));
    d3l12_1    xor_f1   (.A(both[1]), .B(neither[1]), .Y(xor_f[1]));

    // Carry out of a + b: the majority of a[1], b[1] and a[0] b[0]
    // The majority is self-dual, so the false rail is the majority of the
    // false rails.
    d3l23_1    carry_t0 (.A(held_a_t[1]), .B(held_b_t[1]), .C(and_t[0]), .Y(carry_t));
    d3l23_1    carry_f0 (.A(held_a_f[1]), .B(held_b_f[1]), .C(and_f[0]), .Y(carry_f));

    // Completion: 1 on a spacer, 0 on data, for every rail pair
    xnor2_1 done_a0 (.A(held_a_t[0]), .B(held_a_f[0]), .Y(spacer[0]));
    xnor2_1 done_a1 (.A(held_a_t[1]), .B(held_a_f[1]), .Y(spacer[1]));
    xnor2_1 done_b0 (.A(held_b_t[0]), .B(held_b_f[0]), .Y(spacer[2]));
    xnor2_1 done_b1 (.A(held_b_t[1]), .B(held_b_f[1]), .Y(spacer[3]));
    xnor2_1 done_and0 (.A(and_t[0]), .B(and_f[0]), .Y(spacer[4]));
    xnor2_1 done_and1 (.A(and_t[1]), .B(and_f[1]), .Y(spacer[5]));
    xnor2_1 done_or0 (.A(or_t[0]), .B(or_f[0]), .Y(spacer[6]));
    xnor2_1 done_or1 (.A(or_t[1]), .B(or_f[1]), .Y(spacer[7]));
    xnor2_1 done_vote (.A(vote_t), .B(vote_f), .Y(spacer[8]));
    xnor2_1 done_xor0 (.A(xor_t[0]), .B(xor_f[0]), .Y(spacer[9]));
    xnor2_1 done_xor1 (.A(xor_t[1]), .B(xor_f[1]), .Y(spacer[10]));
    xnor2_1 done_carry (.A(carry_t), .B(carry_f), .Y(spacer[11]));

    // C-element tree
    th33_1 tree_0 (.A(spacer[0]), .B(spacer[1]), .C(spacer[2]), .Y(level1[0]));
    th33_1 tree_1 (.A(spacer[3]), .B(spacer[4]), .C(spacer[5]), .Y(level1[1]));
    th33_1 tree_2 (.A(spacer[6]), .B(spacer[7]), .C(spacer[8]), .Y(level1[2]));
    th33_1 tree_3 (.A(spacer[9]), .B(spacer[10]), .C(spacer[11]), .Y(level1[3]));
    th22_1 tree_4 (.A(level1[0]), .B(level1[1]), .Y(level2[0]));
    th22_1 tree_5 (.A(level1[2]), .B(level1[3]), .Y(level2[1]));
    th22_1 tree_6 (.A(level2[0]), .B(level2[1]), .Y(done));

endmodule
