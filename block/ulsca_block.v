// eight inverting flip-flops, so q is d delayed by eight clock edges, and a 2/3 prescaler on the same clock
module ulsca_block (clk, d, mc, q, div);
  input clk;
  input d;
  input mc;
  output q;
  output div;

  wire [8:0] s;

  sg13g2_buf_1 in_buf (.A(d), .X(s[0]));

  ulsca_tspc_dff ff0 (.D(s[0]), .CLK(clk), .QN(s[1]));
  ulsca_tspc_dff ff1 (.D(s[1]), .CLK(clk), .QN(s[2]));
  ulsca_tspc_dff ff2 (.D(s[2]), .CLK(clk), .QN(s[3]));
  ulsca_tspc_dff ff3 (.D(s[3]), .CLK(clk), .QN(s[4]));
  ulsca_tspc_dff ff4 (.D(s[4]), .CLK(clk), .QN(s[5]));
  ulsca_tspc_dff ff5 (.D(s[5]), .CLK(clk), .QN(s[6]));
  ulsca_tspc_dff ff6 (.D(s[6]), .CLK(clk), .QN(s[7]));
  ulsca_tspc_dff ff7 (.D(s[7]), .CLK(clk), .QN(s[8]));

  sg13g2_buf_1 out_buf (.A(s[8]), .X(q));

  wire mc_in, div_out;
  sg13g2_buf_1 mc_buf (.A(mc), .X(mc_in));
  ulsca_div23_conv div23_conv (.CLK(clk), .MC(mc_in), .OUT(div_out));
  sg13g2_buf_1 div_buf (.A(div_out), .X(div));
endmodule
