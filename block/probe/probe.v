// Chains of iv_inv_1 and iv_schmitt_1 with fan-out, for a place-and-route probe of the unitiv rows.
module probe (
  input  wire        a,
  input  wire        b,
  input  wire        c,
  input  wire        d,
  output wire [11:0] y
);

  wire a0, a1, a2, a3, a6;
  wire b0, b1, b2, b3, b5;
  wire c0, c1, c2, c3, c5;
  wire d0, d2;

  // CHAIN A
  iv_schmitt_1 schmitt_a0 (.A(a),  .Y(a0));
  iv_inv_1     inv_a1     (.A(a0), .Y(a1));
  iv_inv_1     inv_a2     (.A(a1), .Y(a2));
  iv_inv_1     inv_a3     (.A(a1), .Y(a3));
  iv_schmitt_1 schmitt_a4 (.A(a1), .Y(y[2]));
  iv_inv_1     inv_a5     (.A(a2), .Y(y[0]));
  iv_inv_1     inv_a6     (.A(a3), .Y(a6));
  iv_inv_1     inv_a7     (.A(a6), .Y(y[1]));

  // CHAIN B
  iv_inv_1     inv_b0     (.A(b),  .Y(b0));
  iv_inv_1     inv_b1     (.A(b0), .Y(b1));
  iv_schmitt_1 schmitt_b2 (.A(b0), .Y(b2));
  iv_inv_1     inv_b3     (.A(b1), .Y(b3));
  iv_inv_1     inv_b4     (.A(b3), .Y(y[3]));
  iv_inv_1     inv_b5     (.A(b3), .Y(b5));
  iv_schmitt_1 schmitt_b6 (.A(b5), .Y(y[4]));
  iv_inv_1     inv_b7     (.A(b2), .Y(y[5]));

  // CHAIN C
  iv_schmitt_1 schmitt_c0 (.A(c),  .Y(c0));
  iv_schmitt_1 schmitt_c1 (.A(c0), .Y(c1));
  iv_inv_1     inv_c2     (.A(c1), .Y(c2));
  iv_inv_1     inv_c3     (.A(c1), .Y(c3));
  iv_inv_1     inv_c4     (.A(c2), .Y(y[6]));
  iv_inv_1     inv_c5     (.A(c3), .Y(c5));
  iv_inv_1     inv_c6     (.A(c5), .Y(y[7]));
  iv_schmitt_1 schmitt_c7 (.A(c5), .Y(y[8]));

  // CHAIN D
  iv_inv_1     inv_d0     (.A(d),  .Y(d0));
  iv_inv_1     inv_d1     (.A(d0), .Y(y[9]));
  iv_inv_1     inv_d2     (.A(d0), .Y(d2));
  iv_inv_1     inv_d3     (.A(d2), .Y(y[10]));
  iv_schmitt_1 schmitt_d4 (.A(d2), .Y(y[11]));

endmodule
