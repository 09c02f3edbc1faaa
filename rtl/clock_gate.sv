// Latch-based clock gate: enable is taken while clk is low, so gclk carries whole high pulses of clk
// and never a shortened one. Synthesis (KANFOLD_CELLS defined) takes the kit's integrated clock gate,
// whose latch and AND are the behaviour below.
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef KANFOLD_CELLS
  sky130_fd_sc_hd__dlclkp_1 cell (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
  logic enabled;

  always_latch
    if (!clk)
      enabled <= enable;

  assign gclk = clk & enabled;
`endif

endmodule
