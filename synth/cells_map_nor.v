// Yosys's NOR and NOT gates onto nor2_2 alone, for a Liberty without inv_1: a NOT is a nor2_2 with its inputs tied.
module \$_NOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__nor2_2 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__nor2_2 _TECHMAP_REPLACE_ (.A(A), .B(A), .Y(Y));
endmodule
