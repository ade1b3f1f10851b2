// -----------------------------------------------------------------------------
// pair.v      two-cell chain for the cause tests
// -----------------------------------------------------------------------------

module pair (input in, input side_b, output out);
    wire n1;

    sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(side_b), .Y(out));
endmodule
