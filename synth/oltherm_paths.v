// The mapped design of the whole-path check, in one variant for each set of cells a library holds.

`ifdef LATCH_HIGH
`define LATCH
`endif
`ifdef LATCH_LOW
`define LATCH
`endif

module oltherm_paths (
    input clk,
    input rst_n,
    input din,
`ifdef LATCH_HIGH
    input latch_en,
`endif
`ifdef LATCH_LOW
    input latch_en_n,
`endif
`ifdef CLOCK_GATE
    input gdin,
    input gate_en,
    output reg gdout,
`endif
    output reg dout
);
    reg launch_q;

    // launch
    always @(posedge clk or negedge rst_n)
        if (!rst_n) launch_q <= 1'b0;
        else launch_q <= din;

    // latch held open through its enable port
`ifdef LATCH_HIGH
    reg latch_q;
    always @*
        if (latch_en) latch_q = launch_q;
`endif
`ifdef LATCH_LOW
    // With its enable active low and its reset on rst_n, Yosys maps this latch onto sg13g2_dllrq_1
    // as it is. A high enable would add an inverter on GATE_N, and no reset a constant on RESET_B.
    reg latch_q;
    always @*
        if (!rst_n) latch_q = 1'b0;
        else if (!latch_en_n) latch_q = launch_q;
`endif

    // capture
    always @(posedge clk or negedge rst_n)
        if (!rst_n) dout <= 1'b0;
`ifdef LATCH
        else dout <= latch_q;
`else
        else dout <= launch_q;
`endif

    // gated bank and its capture on the ungated clock
`ifdef CLOCK_GATE
    wire gclk;
    reg gated_q;

    sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(gate_en), .GCLK(gclk));

    always @(posedge gclk or negedge rst_n)
        if (!rst_n) gated_q <= 1'b0;
        else gated_q <= gdin;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) gdout <= 1'b0;
        else gdout <= gated_q;
`endif
endmodule
