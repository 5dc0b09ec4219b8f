// Kit ripple of the carry_chain bench
module kit_chain (kit_launch);
  input kit_launch;
  wire kit_carry0, kit_carry1, kit_carry2, kit_carry3, kit_carry4, kit_carry5, kit_carry6, kit_carry7, kit_carry8;
  wire kit_load_carry;
  wire kit_sum0, kit_sum1, kit_sum2, kit_sum3, kit_sum4, kit_sum5, kit_sum6, kit_sum7, kit_sum8;
  wire kit_sum_n0, kit_sum_n1, kit_sum_n2, kit_sum_n3, kit_sum_n4, kit_sum_n5, kit_sum_n6, kit_sum_n7, kit_sum_n8;

  // driver, eight bits and the load bit, p = 1 and g = 0
  sg13g2_o21ai_1 xkit_driver (.Y(kit_carry0), .A1(1'b0), .A2(kit_launch), .B1(1'b1));
  sg13g2_a21oi_1 xkit_bit0 (.Y(kit_carry1), .A1(kit_carry0), .A2(1'b1), .B1(1'b0));
  sg13g2_o21ai_1 xkit_bit1 (.Y(kit_carry2), .A1(1'b0), .A2(kit_carry1), .B1(1'b1));
  sg13g2_a21oi_1 xkit_bit2 (.Y(kit_carry3), .A1(kit_carry2), .A2(1'b1), .B1(1'b0));
  sg13g2_o21ai_1 xkit_bit3 (.Y(kit_carry4), .A1(1'b0), .A2(kit_carry3), .B1(1'b1));
  sg13g2_a21oi_1 xkit_bit4 (.Y(kit_carry5), .A1(kit_carry4), .A2(1'b1), .B1(1'b0));
  sg13g2_o21ai_1 xkit_bit5 (.Y(kit_carry6), .A1(1'b0), .A2(kit_carry5), .B1(1'b1));
  sg13g2_a21oi_1 xkit_bit6 (.Y(kit_carry7), .A1(kit_carry6), .A2(1'b1), .B1(1'b0));
  sg13g2_o21ai_1 xkit_bit7 (.Y(kit_carry8), .A1(1'b0), .A2(kit_carry7), .B1(1'b1));
  sg13g2_a21oi_1 xkit_load (.Y(kit_load_carry), .A1(kit_carry8), .A2(1'b1), .B1(1'b0));

  // one xor2_1 input on every carry, B = p on even bits and !p on odd bits
  sg13g2_xor2_1 xkit_xor0 (.X(kit_sum0), .A(kit_carry0), .B(1'b1));
  sg13g2_xor2_1 xkit_xor1 (.X(kit_sum1), .A(kit_carry1), .B(1'b0));
  sg13g2_xor2_1 xkit_xor2 (.X(kit_sum2), .A(kit_carry2), .B(1'b1));
  sg13g2_xor2_1 xkit_xor3 (.X(kit_sum3), .A(kit_carry3), .B(1'b0));
  sg13g2_xor2_1 xkit_xor4 (.X(kit_sum4), .A(kit_carry4), .B(1'b1));
  sg13g2_xor2_1 xkit_xor5 (.X(kit_sum5), .A(kit_carry5), .B(1'b0));
  sg13g2_xor2_1 xkit_xor6 (.X(kit_sum6), .A(kit_carry6), .B(1'b1));
  sg13g2_xor2_1 xkit_xor7 (.X(kit_sum7), .A(kit_carry7), .B(1'b0));
  sg13g2_xor2_1 xkit_xor8 (.X(kit_sum8), .A(kit_carry8), .B(1'b1));

  // one inverter input on every sum
  sg13g2_inv_1 xkit_sum0 (.Y(kit_sum_n0), .A(kit_sum0));
  sg13g2_inv_1 xkit_sum1 (.Y(kit_sum_n1), .A(kit_sum1));
  sg13g2_inv_1 xkit_sum2 (.Y(kit_sum_n2), .A(kit_sum2));
  sg13g2_inv_1 xkit_sum3 (.Y(kit_sum_n3), .A(kit_sum3));
  sg13g2_inv_1 xkit_sum4 (.Y(kit_sum_n4), .A(kit_sum4));
  sg13g2_inv_1 xkit_sum5 (.Y(kit_sum_n5), .A(kit_sum5));
  sg13g2_inv_1 xkit_sum6 (.Y(kit_sum_n6), .A(kit_sum6));
  sg13g2_inv_1 xkit_sum7 (.Y(kit_sum_n7), .A(kit_sum7));
  sg13g2_inv_1 xkit_sum8 (.Y(kit_sum_n8), .A(kit_sum8));
endmodule
