// eight inverting TSPC flip-flops, so q is d delayed by eight clock edges, an E-TSPC flip-flop after them,
// and a 2/3 prescaler on the same clock
module ulsca_block (clk, d, mc, q, eq, div);
  input clk;
  input d;
  input mc;
  output q;
  output eq;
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

  wire e_in, e_out;
  sg13g2_buf_1 e_buf (.A(q), .X(e_in));
  ulsca_etspc_dff eff (.D(e_in), .CLK(clk), .QN(e_out));
  sg13g2_buf_1 e_out_buf (.A(e_out), .X(eq));

  wire mc_in, div_out;
  sg13g2_buf_1 mc_buf (.A(mc), .X(mc_in));
  ulsca_div23_conv div23_conv (.CLK(clk), .MC(mc_in), .OUT(div_out));
  sg13g2_buf_1 div_buf (.A(div_out), .X(div));
endmodule
