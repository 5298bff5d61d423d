// ==========================================================================
//  stage.v : one-bit AND with completion, the check's test netlist
// ==========================================================================
module stage (
    input  a_t,
    input  a_f,
    input  b_t,
    input  b_f,
    output and_t,
    output and_f,
    output done
);

    wire spacer_a, spacer_and;

    d3l22_1    and_t0   (.A(a_t), .B(b_t), .Y(and_t));
    d3l34w22_1 and_f0   (.A(a_f), .B(b_f), .C(a_t), .D(b_t), .Y(and_f));
    xnor2_1    done_a   (.A(a_t), .B(a_f), .Y(spacer_a));
    xnor2_1    done_and (.A(and_t), .B(and_f), .Y(spacer_and));
    th22_1     tree     (.A(spacer_a), .B(spacer_and), .Y(done));

endmodule
