// three FAI_X2 in an alternating ripple, as tests/cases/characterise/fai_x2_ripple.sp
module fai_x2_ripple (a0, b0, a1, b1, a2, b2, ci0, sn0, sn1, sn2, con2);
  input a0, b0, a1, b1, a2, b2, ci0;
  output sn0, sn1, sn2, con2;
  wire con0, con1;

  FAI_X2 x0 (.A(a0), .B(b0), .CI(ci0), .CON(con0), .SN(sn0));
  FAI_X2 x1 (.A(a1), .B(b1), .CI(con0), .CON(con1), .SN(sn1));
  FAI_X2 x2 (.A(a2), .B(b2), .CI(con1), .CON(con2), .SN(sn2));
endmodule
