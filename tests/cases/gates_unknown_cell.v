module pair(y, a);
  input a;
  output y;
  sg13g2_inv_1 _1_ (
    .A(a),
    .Y(_0_)
  );
  sg13g2_buf_1 _2_ (
    .A(_0_),
    .X(y)
  );
endmodule
