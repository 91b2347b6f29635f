// A shift register of two-row dual-edge flip-flops among iv_inv_1 and iv_schmitt_1, for a place-and-route probe of mixed row heights.
module probe_dbl (
  input  wire       clk,
  input  wire       d,
  input  wire       a,
  input  wire       b,
  output wire [9:0] y
);

  wire k0, k1, k2;
  wire d0, d1, d2, d3, d4, d5;
  wire q0, q1, q2, q3, q4, q5;
  wire a0, a1, a2, a3;
  wire b0, b1, b2;

  // CLOCK
  iv_schmitt_1 schmitt_k0 (.A(clk), .Y(k0));
  iv_inv_1     inv_k1     (.A(k0),  .Y(k1));
  iv_inv_1     inv_k2     (.A(k0),  .Y(k2));

  // SHIFT REGISTER
  iv_schmitt_1 schmitt_d0 (.A(d),   .Y(d0));
  dual_edge_ff ff0        (.CLK(k1), .D(d0), .Q(q0));
  iv_inv_1     inv_d1     (.A(q0),  .Y(d1));
  dual_edge_ff ff1        (.CLK(k1), .D(d1), .Q(q1));
  iv_inv_1     inv_d2     (.A(q1),  .Y(d2));
  dual_edge_ff ff2        (.CLK(k1), .D(d2), .Q(q2));
  iv_inv_1     inv_d3     (.A(q2),  .Y(d3));
  dual_edge_ff ff3        (.CLK(k2), .D(d3), .Q(q3));
  iv_schmitt_1 schmitt_d4 (.A(q3),  .Y(d4));
  dual_edge_ff ff4        (.CLK(k2), .D(d4), .Q(q4));
  iv_inv_1     inv_d5     (.A(q4),  .Y(d5));
  dual_edge_ff ff5        (.CLK(k2), .D(d5), .Q(q5));

  // TAPPED OUTPUTS
  iv_inv_1     inv_y0     (.A(q0),  .Y(y[0]));
  iv_inv_1     inv_y1     (.A(q2),  .Y(y[1]));
  iv_schmitt_1 schmitt_y2 (.A(q4),  .Y(y[2]));
  iv_inv_1     inv_y3     (.A(q5),  .Y(y[3]));

  // CHAIN A
  iv_schmitt_1 schmitt_a0 (.A(a),   .Y(a0));
  iv_inv_1     inv_a1     (.A(a0),  .Y(a1));
  iv_inv_1     inv_a2     (.A(a1),  .Y(a2));
  iv_inv_1     inv_a3     (.A(a1),  .Y(a3));
  iv_inv_1     inv_a4     (.A(a2),  .Y(y[4]));
  iv_schmitt_1 schmitt_a5 (.A(a3),  .Y(y[5]));

  // CHAIN B
  iv_inv_1     inv_b0     (.A(b),   .Y(b0));
  iv_inv_1     inv_b1     (.A(b0),  .Y(b1));
  iv_inv_1     inv_b2     (.A(b0),  .Y(b2));
  iv_inv_1     inv_b3     (.A(b1),  .Y(y[6]));
  iv_inv_1     inv_b4     (.A(b1),  .Y(y[7]));
  iv_inv_1     inv_b5     (.A(b2),  .Y(y[8]));
  iv_inv_1     inv_b6     (.A(b2),  .Y(y[9]));

endmodule
