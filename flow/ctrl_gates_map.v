// Yosys techmap: Yosys's generic gates onto sg13g2_stdcell, one cell each, for the modules whose
// structure must stay as written (ctrl_out, ctrl_ckand; see rtl/ctrl.sv). Used by ctrl_synth.tcl.
module \$_NOT_ (input A, output Y);
  sg13g2_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
module \$_AND_ (input A, input B, output Y);
  sg13g2_and2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule
module \$_OR_ (input A, input B, output Y);
  sg13g2_or2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .X(Y));
endmodule
module \$_NAND_ (input A, input B, output Y);
  sg13g2_nand2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
module \$_NOR_ (input A, input B, output Y);
  sg13g2_nor2_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
module \$_ANDNOT_ (input A, input B, output Y);   // A & ~B
  sg13g2_nor2b_1 _TECHMAP_REPLACE_ (.A(B), .B_N(A), .Y(Y));
endmodule
module \$_ORNOT_ (input A, input B, output Y);    // A | ~B
  sg13g2_nand2b_1 _TECHMAP_REPLACE_ (.A_N(A), .B(B), .Y(Y));
endmodule
