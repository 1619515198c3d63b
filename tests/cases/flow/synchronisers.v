// Netlist in the form of the flow's synthesis output, written by hand
module sync_case (clk, other_clk, rst_n, a, b, c, qa, qb, qc, x);
  input clk;
  input other_clk;
  input rst_n;
  input a;
  input b;
  input c;
  output qa;
  output qb;
  output qc;
  output x;
  wire \good.meta ;
  wire \fanout.meta ;
  wire \clocks.meta ;

  sg13g2_dfrbpq_1 \good.meta$_DFF_PN0_  (
    .CLK(clk),
    .D(a),
    .Q(\good.meta ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \good.q$_DFF_PN0_  (
    .CLK(clk),
    .D(\good.meta ),
    .Q(qa),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \fanout.meta$_DFF_PN0_  (
    .CLK(clk),
    .D(b),
    .Q(\fanout.meta ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \fanout.q$_DFF_PN0_  (
    .CLK(clk),
    .D(\fanout.meta ),
    .Q(qb),
    .RESET_B(rst_n)
  );
  sg13g2_inv_1 _1_ (
    .A(\fanout.meta ),
    .Y(x)
  );
  sg13g2_dfrbpq_1 \clocks.meta$_DFF_PN0_  (
    .CLK(clk),
    .D(c),
    .Q(\clocks.meta ),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \clocks.q$_DFF_PN0_  (
    .CLK(other_clk),
    .D(\clocks.meta ),
    .Q(qc),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbpq_1 \single.q$_DFF_PN0_  (
    .CLK(clk),
    .D(a),
    .Q(x),
    .RESET_B(rst_n)
  );
endmodule
