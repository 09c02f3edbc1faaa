`timescale 1ns / 1ps

module calibration_tb;

  localparam real PERIOD_NS = 4.0;
  localparam int AMPLIFIERS = 32;
  localparam int TRIM_BITS = 7;
  localparam int CYCLE_LIMIT = 4096;
  localparam int SCHEDULE_CYCLES = 2 * AMPLIFIERS * (4 + TRIM_BITS * 4);
  localparam int WATCHDOG_CYCLES = 8192;
  localparam int HOLD_CYCLES = 3000;
  localparam int EARLY_RESET_CYCLES = 700;
  localparam int OUTPUTS = 1 + 32 + 224 + 1 + 1;
  localparam int PRINTED_FAILURES = 20;
  localparam logic [223:0] RESET_TRIM = {AMPLIFIERS{7'b0000001}};

  logic         clk;
  logic         rst_n;
  logic [15:0]  fine;
  logic         cal;
  logic [31:0]  tap_sel;
  logic [223:0] trim;
  logic         done;
  logic         range_flag;

  calibration dut (
    .clk, .rst_n, .fine, .cal, .tap_sel, .trim, .done, .range_flag
  );

  converter_behaviour model (
    .clk, .cal, .tap_sel, .trim, .fine
  );

  wire [OUTPUTS-1:0] outputs = {cal, tap_sel, trim, done, range_flag};

  int failures;
  int cycles_worst;
  int stuck_cycles;
  int stuck_flag;
  int code_error_worst;
  int noisy_total;
  int edges_after_done;
  int restarts;
  int register_edges;
  bit watching;
  realtime last_fall;
  logic [OUTPUTS-1:0] seen_unknown;

  initial begin
    clk = 1'b0;
    forever #(PERIOD_NS / 2) clk = ~clk;
  end

  function void fail(input string message);
    failures++;
    if (failures <= PRINTED_FAILURES)
      $display("failure: %s", message);
  endfunction

  // unknown outputs, counted per bit over the whole run
  function void look();
    if (watching && ^outputs === 1'bx)
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          seen_unknown[i] = 1'b1;
  endfunction

  always @(posedge clk)
    look();

  // every register of the logic is clocked by one of these two gated clocks
  always @(posedge dut.rise_clock or posedge dut.fall_clock)
    register_edges++;

  always @(negedge clk) begin
    last_fall = $realtime;
    #(PERIOD_NS / 8) look();
  end

  // pins may move only on a falling edge, or under reset
  always @(outputs)
    if (watching && rst_n === 1'b1 && !(clk === 1'b0 && $realtime == last_fall))
      fail($sformatf("outputs changed at %0.3f ns, away from a falling clock edge", $realtime));

  task expect_reset(input string when);
    look();
    if (cal !== 1'b0 || tap_sel !== '0 || trim !== RESET_TRIM || done !== 1'b0 || range_flag !== 1'b0)
      fail($sformatf("outputs not at their reset values %s", when));
  endtask

  // asynchronous assertion between edges, synchronous release after a rising edge
  task assert_reset();
    @(negedge clk);
    #(PERIOD_NS / 4) rst_n = 1'b0;
    watching = 1'b1;
    #(PERIOD_NS / 20) expect_reset("just after reset was asserted");
    repeat (2) begin
      @(posedge clk);
      #(PERIOD_NS / 8) expect_reset("during reset");
    end
  endtask

  task release_reset();
    @(posedge clk);
    #(PERIOD_NS / 8) rst_n = 1'b1;
    expect_reset("at reset release");
  endtask

  // reversed field, since trim[7a] carries the most significant bit
  function logic [TRIM_BITS-1:0] pins_of(input int code);
    logic [TRIM_BITS-1:0] value;
    value = code;
    return {value[0], value[1], value[2], value[3], value[4], value[5], value[6]};
  endfunction

  // rising edges between reset release and the rise of done, with the pins compared on every
  // falling edge against the search replayed on the bits that the logic captured
  task run_to_done(input string name, output int cycles, output bit finished);
    logic [223:0] expected;
    logic [223:0] held;
    logic [2:0] heard;
    logic majority;
    int codes [AMPLIFIERS];
    int amplifier;
    int slot;
    bit moved;
    bit deviated;
    logic held_flag;
    int edges;

    for (int a = 0; a < AMPLIFIERS; a++)
      codes[a] = 64;
    deviated = 1'b0;
    expected = RESET_TRIM;
    heard = 'x;
    cycles = 0;
    finished = 1'b0;
    while (!finished && cycles < WATCHDOG_CYCLES) begin
      @(posedge clk);
      cycles++;

      // count before this edge names the amplifier and slot
      if (cycles <= SCHEDULE_CYCLES) begin
        amplifier = (cycles - 1) / 32 % AMPLIFIERS;
        slot = (cycles - 1) % 32 / 4;
        heard = {heard[1:0], fine[2 * (amplifier % 8)] ^ 1'(amplifier / 8 % 2)};
        if (cycles % 4 == 0) begin
          if (slot == 0)
            codes[amplifier] = 64;
          else begin
            majority = (heard[0] & heard[1]) | (heard[2] & (heard[0] | heard[1]));
            if (majority !== 1'b1)
              codes[amplifier] = majority === 1'b0 ? codes[amplifier] & ~(64 >> (slot - 1)) : -1;
            if (slot < 7 && codes[amplifier] >= 0)
              codes[amplifier] |= 64 >> slot;
          end
          expected[TRIM_BITS * amplifier +: TRIM_BITS] = codes[amplifier] < 0 ? 'x : pins_of(codes[amplifier]);
        end
      end

      @(negedge clk);
      #(PERIOD_NS / 8);
      if (done === 1'b1) begin
        finished = 1'b1;
        if (cycles != SCHEDULE_CYCLES)
          fail($sformatf("%s: done after %0d cycles, the search takes %0d", name, cycles, SCHEDULE_CYCLES));
        if (trim !== expected)
          fail($sformatf("%s: final trim %h, replayed search gives %h", name, trim, expected));
      end else if (!deviated && (cal !== 1'b1 || done !== 1'b0 || range_flag !== 1'b0
                   || tap_sel !== 32'd1 << (cycles / 32 % AMPLIFIERS) || trim !== expected)) begin
        deviated = 1'b1;
        fail($sformatf("%s: first deviation at cycle %0d: cal %b, tap_sel %h, done %b, range_flag %b, trim %h, replayed %h",
                       name, cycles, cal, tap_sel, done, range_flag, trim, expected));
      end
    end

    if (!finished)
      fail($sformatf("%s: done not seen within %0d cycles", name, WATCHDOG_CYCLES));
    else begin
      if (cycles > CYCLE_LIMIT)
        fail($sformatf("%s: done after %0d cycles, over %0d", name, cycles, CYCLE_LIMIT));

      // held state after done, with no clock edge at any register
      held = trim;
      held_flag = range_flag;
      moved = 1'b0;
      edges = register_edges;
      repeat (HOLD_CYCLES) begin
        @(negedge clk);
        #(PERIOD_NS / 8);
        if (done !== 1'b1 || cal !== 1'b0 || tap_sel !== '0 || trim !== held || range_flag !== held_flag)
          moved = 1'b1;
      end
      edges = register_edges - edges;
      edges_after_done += edges;
      if (moved)
        fail($sformatf("%s: outputs moved after done", name));
      if (edges != 0)
        fail($sformatf("%s: %0d register clock edges in %0d cycles after done", name, edges, HOLD_CYCLES));
    end
  endtask

  // every code within one step of the truncation rule, and those read on a stuck bit at a range end
  task check_codes(input string name, input int stuck_group);
    int code;
    int rule;
    int error;

    for (int a = 0; a < AMPLIFIERS; a++) begin
      code = model.code_of(a);
      if (a % 8 == stuck_group) begin
        rule = model.stuck_value ^ ((a / 8) % 2) ? 127 : 0;
        if (code != rule)
          fail($sformatf("%s: amplifier %0d on the stuck bit ends at code %0d, not %0d", name, a, code, rule));
      end else begin
        rule = model.rule_code(a);
        error = code < 0 ? 128 : (code > rule ? code - rule : rule - code);
        if (stuck_group < 0 && error > code_error_worst)
          code_error_worst = error;
        if (error > 1)
          fail($sformatf("%s: amplifier %0d at code %0d, truncation rule gives %0d", name, a, code, rule));
      end
    end
  endtask

  task clean_case(input string name, input int seed, input real sigma_mv, input real common_mv,
                  input real tilt_mv, input real coupling_ratio, input bit early_reset);
    int cycles;
    bit finished;

    model.draw(seed, sigma_mv, common_mv, tilt_mv, coupling_ratio, 0.4);
    release_reset();
    if (early_reset) begin
      repeat (EARLY_RESET_CYCLES) @(posedge clk);
      assert_reset();
      release_reset();
    end

    run_to_done(name, cycles, finished);
    if (cycles > cycles_worst)
      cycles_worst = cycles;
    if (finished) begin
      check_codes(name, -1);
      if (range_flag !== 1'b0)
        fail($sformatf("%s: range_flag %b on a draw inside the range", name, range_flag));
    end
    noisy_total += model.noisy_decisions;
    $display("%s: %0d cycles to done, %0d noisy decisions", name, cycles, model.noisy_decisions);
    assert_reset();
  endtask

  // a reset after done must start a whole new calibration, with the same codes on the same draw
  task restart_case(input string name, input int seed);
    int cycles;
    bit finished;
    logic [223:0] first_trim;

    model.draw(seed, 8.0, 0.0, 0.0, 0.004, 0.0);
    release_reset();
    run_to_done({name, ", first run"}, cycles, finished);
    first_trim = trim;
    assert_reset();
    release_reset();
    @(negedge clk);
    #(PERIOD_NS / 8);
    if (cal !== 1'b1 || done !== 1'b0 || tap_sel !== 32'd1)
      fail($sformatf("%s: after the reset that follows done, cal %b, done %b, tap_sel %h", name, cal, done, tap_sel));
    run_to_done({name, ", after reset"}, cycles, finished);
    if (finished && cycles == SCHEDULE_CYCLES && trim === first_trim)
      restarts++;
    else
      fail($sformatf("%s: second run gave trim %h after %0d cycles, first gave %h", name, trim, cycles, first_trim));
    $display("%s: %0d cycles to done after the reset that followed done", name, cycles);
    assert_reset();
  endtask

  task stuck_case(input string name, input int seed, input int bit_index, input bit value);
    int cycles;
    bit finished;

    model.draw(seed, 8.0, 0.0, 0.0, 0.004, 0.4);
    model.stick(bit_index, value);
    release_reset();
    run_to_done(name, cycles, finished);
    if (cycles > stuck_cycles)
      stuck_cycles = cycles;
    if (finished && range_flag === 1'b1)
      check_codes(name, bit_index / 2);
    else begin
      stuck_flag = 0;
      fail($sformatf("%s: range_flag %b with done %b", name, range_flag, done));
    end
    $display("%s: %0d cycles to done, range_flag %b", name, cycles, range_flag);
    assert_reset();
  endtask

  initial begin
    failures = 0;
    cycles_worst = 0;
    stuck_cycles = 0;
    stuck_flag = 1;
    code_error_worst = 0;
    noisy_total = 0;
    edges_after_done = 0;
    restarts = 0;
    register_edges = 0;
    seen_unknown = '0;
    watching = 1'b0;
    last_fall = -1.0;

    // power up with reset high, then the reset test
    rst_n = 1'b1;
    repeat (2) @(posedge clk);
    assert_reset();

    clean_case("draw 1", 1, 8.0, 0.0, 0.0, 0.004, 1'b1);
    clean_case("draw 2", 2, 8.0, 0.0, 24.0, 0.004, 1'b0);
    clean_case("draw 3", 3, 12.0, 0.0, -24.0, 0.008, 1'b0);

    // coupling strong enough that one pass alone leaves codes outside the bound
    clean_case("draw 4", 4, 8.0, 12.0, 0.0, 0.02, 1'b0);
    clean_case("draw 5", 5, 8.0, -16.0, 10.0, 0.02, 1'b0);

    restart_case("draw 8", 8);

    stuck_case("fine[4] stuck at 1", 6, 4, 1'b1);
    stuck_case("fine[14] stuck at 0", 7, 14, 1'b0);

    $display("cycles_to_done = %0d", cycles_worst);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(seen_unknown));
    $display("stuck_cycles_to_done = %0d", stuck_cycles);
    $display("stuck_range_flag = %0d", stuck_flag);
    $display("code_error_max = %0d", code_error_worst);
    $display("noisy_decisions = %0d", noisy_total);
    $display("edges_after_done = %0d", edges_after_done);
    $display("restarts_after_done = %0d", restarts);
    $finish;
  end

endmodule
