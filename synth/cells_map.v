// Yosys's NOR and NOT gates onto the characterised cells.
module \$_NOR_ (input A, input B, output Y);
    sky130_fd_sc_hd__nor2_2 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_NOT_ (input A, output Y);
    sky130_fd_sc_hd__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
