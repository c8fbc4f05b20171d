// The timed path: six stages from in to out, every side input a port named
// after its instance and pin. FAx1's SN is left open.
module chain (in, out, u1_B, u2_A2, u2_B1, u2_B2, u3_B, u4_B, u4_C, u5_B, u5_CI);
  input in;
  input u1_B, u2_A2, u2_B1, u2_B2, u3_B, u4_B, u4_C, u5_B, u5_CI;
  output out;
  wire n1, n2, n3, n4, n5, u5_SN;

  NAND2xp5_ASAP7_75t_R u1 (.A(in), .B(u1_B), .Y(n1));
  AOI22xp5_ASAP7_75t_L u2 (.A1(n1), .A2(u2_A2), .B1(u2_B1), .B2(u2_B2), .Y(n2));
  XOR2xp5_ASAP7_75t_SL u3 (.A(n2), .B(u3_B), .Y(n3));
  MAJIxp5_ASAP7_75t_R u4 (.A(n3), .B(u4_B), .C(u4_C), .Y(n4));
  FAx1_ASAP7_75t_L u5 (.A(n4), .B(u5_B), .CI(u5_CI), .CON(n5), .SN(u5_SN));
  BUFx8_ASAP7_75t_SL u6 (.A(n5), .Y(out));
endmodule
