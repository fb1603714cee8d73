// Two cells of the kit's hd library, pins named out of the SPICE order
module pair(CLK, RST_N, A, B, Q);
  input CLK;
  input RST_N;
  input A;
  input B;
  output Q;
  wire mid;
  sky130_fd_sc_hd__nand2_1 gate (.Y(mid), .B(B), .A(A));
  sky130_fd_sc_hd__dfrtp_1 flop (.Q(Q), .RESET_B(RST_N), .D(mid), .CLK(CLK));
endmodule
