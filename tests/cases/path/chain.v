// -----------------------------------------------------------------------------
// chain.v     six-cell path of use case 4
// -----------------------------------------------------------------------------

module chain (
    input  in,
    input  u2_a1, u2_a2, u2_b1, u2_c1,
    input  u3_a0, u3_a1,
    input  u4_a, u4_b,
    input  u5_a, u5_c,
    input  u6_a2_n, u6_b1, u6_b2,
    output out
);
    wire n1, n2, n3, n4, n5, u4_cout;

    sky130_fd_sc_hd__buf_8 u1 (.A(in), .X(n1));
    sky130_fd_sc_hd__a221oi_1 u2 (.A1(u2_a1), .A2(u2_a2), .B1(u2_b1), .B2(n1), .C1(u2_c1), .Y(n2));
    sky130_fd_sc_hd__mux2i_2 u3 (.A0(u3_a0), .A1(u3_a1), .S(n2), .Y(n3));
    sky130_fd_sc_hd__fa_1 u4 (.A(u4_a), .B(u4_b), .CIN(n3), .COUT(u4_cout), .SUM(n4));
    sky130_fd_sc_hd__nor3_4 u5 (.A(u5_a), .B(n4), .C(u5_c), .Y(n5));
    sky130_fd_sc_hd__o2bb2ai_1 u6 (.A1_N(n5), .A2_N(u6_a2_n), .B1(u6_b1), .B2(u6_b2), .Y(out));
endmodule
