// One register that changes only at the rising clock edge.
module posedge_register (input clk, input d, output reg q);
  always @(posedge clk) q <= d;
endmodule
