module calibration (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [15:0]  fine,
  output logic         cal,
  output logic [31:0]  tap_sel,
  output logic [223:0] trim,
  output logic         done,
  output logic         range_flag
);

  localparam int AMPLIFIERS = 32;
  localparam int TRIM_BITS = 7;
  localparam logic [TRIM_BITS-1:0] MIDDLE = 7'd64;

  // trim[7a] carries the most significant bit, so a field in pin order is the code reversed
  localparam logic [TRIM_BITS-1:0] MIDDLE_PINS = 7'b0000001;

  // schedule: pass, amplifier, slot (0 waits, 1 to 7 decide bits 6 to 0), cycle in slot
  logic [10:0] count;
  logic        finished;
  logic        pass;
  logic [4:0]  amplifier;
  logic [2:0]  slot;
  logic [1:0]  cycle;

  assign {pass, amplifier, slot, cycle} = count;

  // amplifier under search and its working code, most significant bit first
  logic [4:0]           target;
  logic [TRIM_BITS-1:0] code;
  logic [1:0]           votes;
  logic                 extreme;

  logic [2:0]           group;
  logic                 odd_segment;
  logic                 folded;
  logic                 above;
  logic                 majority;
  logic [TRIM_BITS-1:0] trial;
  logic [TRIM_BITS-1:0] decided;
  logic [TRIM_BITS-1:0] pin_code;

  assign group = amplifier[2:0];
  assign odd_segment = amplifier[3];
  assign folded = fine[{group, 1'b0}];
  assign above = folded ^ odd_segment;
  assign majority = (votes[1] & votes[0]) | (above & (votes[1] | votes[0]));

  // trial bit of this slot, already set in code and cleared once the amplifier no longer reads above
  assign trial = 7'b1000000 >> (slot - 3'd1);
  assign decided = majority ? code : code & ~trial;

  always_comb
    for (int i = 0; i < TRIM_BITS; i++)
      pin_code[i] = code[TRIM_BITS - 1 - i];

  // Once the search has finished and done is out, no register sees a clock edge until reset: the
  // rising-edge registers stop with finished, the falling-edge ones after the edge that raises done.
  // The falling-edge registers take the rising edge of the gated inverse of clk, which rises as clk falls.
  logic rise_clock;
  logic clk_inverse;
  logic fall_clock;

  assign clk_inverse = ~clk;
  clock_gate rise_gate (.clk(clk), .enable(!finished), .gclk(rise_clock));
  clock_gate fall_gate (.clk(clk_inverse), .enable(!done), .gclk(fall_clock));

  // search, rising edge
  always_ff @(posedge rise_clock or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      finished <= 1'b0;
      target <= '0;
      code <= MIDDLE;
      votes <= '0;
      extreme <= 1'b0;
    end else if (!finished) begin
      {finished, count} <= {1'b0, count} + 12'd1;

      // the capture on the first edge after a trial still holds the previous code's decision
      if (cycle == 2'd1 || cycle == 2'd2)
        votes <= {votes[0], above};

      if (cycle == 2'd3) begin
        if (slot == 3'd0) begin
          target <= amplifier;
          code <= MIDDLE;
        end else begin
          code <= decided | (trial >> 1);
          if (slot == 3'd7 && pass && (decided == '0 || decided == {TRIM_BITS{1'b1}}))
            extreme <= 1'b1;
        end
      end
    end

  // pins, falling edge of clk, so they settle while the converter tracks
  always_ff @(posedge fall_clock or negedge rst_n)
    if (!rst_n) begin
      cal <= 1'b0;
      tap_sel <= '0;
      trim <= {AMPLIFIERS{MIDDLE_PINS}};
      done <= 1'b0;
      range_flag <= 1'b0;
    end else begin
      cal <= !finished;
      tap_sel <= finished ? '0 : 32'd1 << amplifier;
      for (int a = 0; a < AMPLIFIERS; a++)
        if (target == a)
          trim[TRIM_BITS*a +: TRIM_BITS] <= pin_code;
      done <= finished;
      range_flag <= finished & extreme;
    end

endmodule
