// flip-flop, long wire, open latch and capture flip-flop, and a bank clocked through the clock gate
module spef_paths(clk, rst_n, din, gdin, latch_en, gate_en, dout, gdout);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input din;
  wire din;
  input gdin;
  wire gdin;
  input latch_en;
  wire latch_en;
  input gate_en;
  wire gate_en;
  output dout;
  wire dout;
  output gdout;
  wire gdout;
  wire launch_qn;
  wire capture_qn;
  wire gated_qn;
  wire gated_capture_qn;
  wire launch_q;
  wire latch_q;
  wire capture_q;
  wire gclk;
  wire gated_q;
  wire gated_capture_q;
  sg13g2_dfrbp_1 launch (
    .CLK(clk),
    .D(din),
    .Q(launch_q),
    .Q_N(launch_qn),
    .RESET_B(rst_n)
  );
  sg13g2_dlhq_1 latch (
    .D(launch_q),
    .GATE(latch_en),
    .Q(latch_q)
  );
  sg13g2_dfrbp_1 capture (
    .CLK(clk),
    .D(latch_q),
    .Q(capture_q),
    .Q_N(capture_qn),
    .RESET_B(rst_n)
  );
  sg13g2_lgcp_1 clock_gate (
    .CLK(clk),
    .GATE(gate_en),
    .GCLK(gclk)
  );
  sg13g2_dfrbp_1 gated (
    .CLK(gclk),
    .D(gdin),
    .Q(gated_q),
    .Q_N(gated_qn),
    .RESET_B(rst_n)
  );
  sg13g2_dfrbp_1 gated_capture (
    .CLK(clk),
    .D(gated_q),
    .Q(gated_capture_q),
    .Q_N(gated_capture_qn),
    .RESET_B(rst_n)
  );
  assign dout = capture_q;
  assign gdout = gated_capture_q;
endmodule
