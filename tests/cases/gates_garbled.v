module pair(y, a);
  input a;
  output y;
  sg13g2_inv_1 _1_ (
    .A(1'b0),
    .Y(y)
  );
endmodule
