// four shift registers of eight inverting TSPC flip-flops, joined by kit inverters and a buffer, so q is d
// delayed by 32 clock edges, an E-TSPC flip-flop after them, and three 2/3 prescalers in a divider chain,
// each clocked from the one before, the last of them merged
module ulsca_block (clk, d, mc, mc2, mcm, q, eq, div, div2, divm);
  input clk;
  input d;
  input mc;
  input mc2;
  input mcm;
  output q;
  output eq;
  output div;
  output div2;
  output divm;

  wire [8:0] s0, s1, s2, s3;

  sg13g2_buf_1 in_buf (.A(d), .X(s0[0]));

  // chain 0
  ulsca_tspc_dff ff0_0 (.D(s0[0]), .CLK(clk), .QN(s0[1]));
  ulsca_tspc_dff ff0_1 (.D(s0[1]), .CLK(clk), .QN(s0[2]));
  ulsca_tspc_dff ff0_2 (.D(s0[2]), .CLK(clk), .QN(s0[3]));
  ulsca_tspc_dff ff0_3 (.D(s0[3]), .CLK(clk), .QN(s0[4]));
  ulsca_tspc_dff ff0_4 (.D(s0[4]), .CLK(clk), .QN(s0[5]));
  ulsca_tspc_dff ff0_5 (.D(s0[5]), .CLK(clk), .QN(s0[6]));
  ulsca_tspc_dff ff0_6 (.D(s0[6]), .CLK(clk), .QN(s0[7]));
  ulsca_tspc_dff ff0_7 (.D(s0[7]), .CLK(clk), .QN(s0[8]));
  sg13g2_inv_1 link0_inv (.A(s0[8]), .Y(s1[0]));

  // chain 1
  ulsca_tspc_dff ff1_0 (.D(s1[0]), .CLK(clk), .QN(s1[1]));
  ulsca_tspc_dff ff1_1 (.D(s1[1]), .CLK(clk), .QN(s1[2]));
  ulsca_tspc_dff ff1_2 (.D(s1[2]), .CLK(clk), .QN(s1[3]));
  ulsca_tspc_dff ff1_3 (.D(s1[3]), .CLK(clk), .QN(s1[4]));
  ulsca_tspc_dff ff1_4 (.D(s1[4]), .CLK(clk), .QN(s1[5]));
  ulsca_tspc_dff ff1_5 (.D(s1[5]), .CLK(clk), .QN(s1[6]));
  ulsca_tspc_dff ff1_6 (.D(s1[6]), .CLK(clk), .QN(s1[7]));
  ulsca_tspc_dff ff1_7 (.D(s1[7]), .CLK(clk), .QN(s1[8]));
  sg13g2_buf_1 link1_buf (.A(s1[8]), .X(s2[0]));

  // chain 2
  ulsca_tspc_dff ff2_0 (.D(s2[0]), .CLK(clk), .QN(s2[1]));
  ulsca_tspc_dff ff2_1 (.D(s2[1]), .CLK(clk), .QN(s2[2]));
  ulsca_tspc_dff ff2_2 (.D(s2[2]), .CLK(clk), .QN(s2[3]));
  ulsca_tspc_dff ff2_3 (.D(s2[3]), .CLK(clk), .QN(s2[4]));
  ulsca_tspc_dff ff2_4 (.D(s2[4]), .CLK(clk), .QN(s2[5]));
  ulsca_tspc_dff ff2_5 (.D(s2[5]), .CLK(clk), .QN(s2[6]));
  ulsca_tspc_dff ff2_6 (.D(s2[6]), .CLK(clk), .QN(s2[7]));
  ulsca_tspc_dff ff2_7 (.D(s2[7]), .CLK(clk), .QN(s2[8]));
  sg13g2_inv_1 link2_inv (.A(s2[8]), .Y(s3[0]));

  // chain 3
  ulsca_tspc_dff ff3_0 (.D(s3[0]), .CLK(clk), .QN(s3[1]));
  ulsca_tspc_dff ff3_1 (.D(s3[1]), .CLK(clk), .QN(s3[2]));
  ulsca_tspc_dff ff3_2 (.D(s3[2]), .CLK(clk), .QN(s3[3]));
  ulsca_tspc_dff ff3_3 (.D(s3[3]), .CLK(clk), .QN(s3[4]));
  ulsca_tspc_dff ff3_4 (.D(s3[4]), .CLK(clk), .QN(s3[5]));
  ulsca_tspc_dff ff3_5 (.D(s3[5]), .CLK(clk), .QN(s3[6]));
  ulsca_tspc_dff ff3_6 (.D(s3[6]), .CLK(clk), .QN(s3[7]));
  ulsca_tspc_dff ff3_7 (.D(s3[7]), .CLK(clk), .QN(s3[8]));

  sg13g2_buf_1 out_buf (.A(s3[8]), .X(q));

  wire e_in, e_out;
  sg13g2_buf_1 e_buf (.A(q), .X(e_in));
  ulsca_etspc_dff eff (.D(e_in), .CLK(clk), .QN(e_out));
  sg13g2_buf_1 e_out_buf (.A(e_out), .X(eq));

  // divider chain
  wire mc_in, div_out, mc2_in, div2_out;
  sg13g2_buf_1 mc_buf (.A(mc), .X(mc_in));
  ulsca_div23_conv div23_conv (.CLK(clk), .MC(mc_in), .OUT(div_out));
  sg13g2_buf_1 div_buf (.A(div_out), .X(div));
  sg13g2_buf_1 mc2_buf (.A(mc2), .X(mc2_in));
  ulsca_div23_conv div23_conv2 (.CLK(div_out), .MC(mc2_in), .OUT(div2_out));
  sg13g2_buf_1 div2_buf (.A(div2_out), .X(div2));
  wire mcm_in, divm_out;
  sg13g2_buf_1 mcm_buf (.A(mcm), .X(mcm_in));
  ulsca_div23_merged div23_merged (.CLK(div2_out), .MC(mcm_in), .OUT(divm_out));
  sg13g2_buf_1 divm_buf (.A(divm_out), .X(divm));
endmodule
