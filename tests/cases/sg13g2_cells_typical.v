// Timed models of the kit cells in the phase generator, delays typed from the typical Liberty.
// Each delay is the table value at a 0.0966 ns input slew and the load that the cell drives in
// kl_phases (2 pF on a phase line, 1 pF on a reset line, one or two gate inputs elsewhere).
`timescale 1ns/1ps

module sg13g2_buf_1 (input A, output X);
  assign #(0.110, 0.108) X = A;
endmodule

module sg13g2_buf_2 (input A, output X);
  assign #(0.108, 0.110) X = A;
endmodule

module sg13g2_inv_2 (input A, output Y);
  assign #(0.052, 0.051) Y = ~A;
endmodule

module sg13g2_nor2_1 (input A, input B, output Y);
  assign #(0.358, 0.185) Y = ~(A | B);
endmodule

module sg13g2_or2_2 (input A, input B, output X);
  assign #(0.154, 0.201) X = A | B;
endmodule

module sg13g2_buf_16 (input A, output X);
  assign #(0.453, 0.396) X = A;
endmodule

module sg13g2_inv_16 (input A, output Y);
  assign #(0.416, 0.352) Y = ~A;
endmodule

module sg13g2_buf_8 (input A, output X);
  assign #(0.451, 0.396) X = A;
endmodule

module sg13g2_inv_8 (input A, output Y);
  assign #(0.412, 0.349) Y = ~A;
endmodule

module sg13g2_dlygate4sd3_1 (input A, output X);
  assign #(0.400, 0.416) X = A;
endmodule
