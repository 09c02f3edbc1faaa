`timescale 1ns / 1ps

module converter_behaviour (
  input  logic         clk,
  input  logic         cal,
  input  logic [31:0]  tap_sel,
  input  logic [223:0] trim,
  output logic [15:0]  fine
);

  localparam int AMPLIFIERS = 32;
  localparam int TRIM_BITS = 7;
  localparam int CODES = 128;
  localparam real STEP_MIN_MV = 1.5;
  localparam real STEP_MAX_MV = 3.0;
  localparam real DECISION_MIN_NS = 0.4;
  localparam real DECISION_MAX_NS = 1.6;

  real offset_mv [AMPLIFIERS];
  real step_mv [AMPLIFIERS];
  real coupling;
  real noise_steps;
  int  stuck_bit;
  bit  stuck_value;
  int  noisy_decisions;
  int  codes [AMPLIFIERS];
  logic [223:0] decoded;
  real loading_mv;
  logic [31:0] selected;
  int  selected_index;
  bit [31:0] state;

  initial begin
    fine = 'x;
    decoded = 'x;
    selected = 'x;
    selected_index = -1;
    coupling = 0.0;
    noise_steps = 0.0;
    stuck_bit = -1;
    stuck_value = 1'b0;
    noisy_decisions = 0;
    state = 32'h1;
  end

  // fixed-seed xorshift, so every run draws the same numbers on any simulator
  function automatic bit [31:0] shuffle(bit [31:0] x);
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    return x;
  endfunction

  function real uniform();
    state = shuffle(state);
    return state / 4294967296.0;
  endfunction

  function real normal();
    real sum;
    sum = 0.0;
    for (int i = 0; i < 12; i++)
      sum += uniform();
    return sum - 6.0;
  endfunction

  // offsets and steps, with a tilt that grows linearly towards T1 and T63
  task draw(input int seed, input real sigma_mv, input real common_mv, input real tilt_mv,
            input real coupling_ratio, input real noise_fraction);
    state = 32'h9e3779b9 ^ seed;
    repeat (4) state = shuffle(state);
    for (int a = 0; a < AMPLIFIERS; a++) begin
      step_mv[a] = STEP_MIN_MV + (STEP_MAX_MV - STEP_MIN_MV) * uniform();
      offset_mv[a] = common_mv + tilt_mv * (2 * a + 1 - 32) / 31.0 + sigma_mv * normal();
    end
    decoded = 'x;
    coupling = coupling_ratio;
    noise_steps = noise_fraction;
    stuck_bit = -1;
    noisy_decisions = 0;
  endtask

  task stick(input int bit_index, input bit value);
    stuck_bit = bit_index;
    stuck_value = value;
  endtask

  // code of amplifier a from the pins, -1 when any bit is unknown
  function int code_of(int a);
    logic [TRIM_BITS-1:0] field;
    field = trim[TRIM_BITS * a +: TRIM_BITS];
    if (^field === 1'bx)
      return -1;
    return {field[0], field[1], field[2], field[3], field[4], field[5], field[6]};
  endfunction

  // codes and the summed loading as on the pins, refreshed only when trim has moved,
  // because loops cost microseconds an iteration in vvp
  function void refresh();
    if (trim !== decoded) begin
      loading_mv = 0.0;
      for (int a = 0; a < AMPLIFIERS; a++) begin
        codes[a] = code_of(a);
        loading_mv += (codes[a] - 64) * step_mv[a];
      end
      decoded = trim;
    end
  endfunction

  // transition of amplifier a less its tap level T_k at code 63.5, mV
  function real shift_mv(int a);
    refresh();
    return offset_mv[a] + coupling * (loading_mv - (codes[a] - 64) * step_mv[a]);
  endfunction

  function real transition_mv(int a, int code);
    return shift_mv(a) + (code - 63.5) * step_mv[a];
  endfunction

  // largest code whose transition lies below T_k, with every other code as on the pins
  function int rule_code(int a);
    int code;
    code = $rtoi($ceil(63.5 - shift_mv(a) / step_mv[a])) - 1;
    if (code > CODES - 1)
      code = CODES - 1;
    if (code < 0)
      code = 0;
    return code;
  endfunction

  // one conversion per rising edge, held from the decision until the next one
  always @(posedge clk) begin : conversion
    logic [15:0] value;
    int tied;
    int code;
    real margin;
    real noise;
    logic above;
    real delay;

    state = shuffle(state);
    value = state[15:0];
    tied = -1;
    if ($isunknown(cal) || $isunknown(tap_sel))
      value = 'x;
    else if (cal) begin
      if (tap_sel !== selected) begin
        selected = tap_sel;
        selected_index = -1;
        if ($onehot(tap_sel))
          for (int a = 0; a < AMPLIFIERS; a++)
            if (tap_sel[a])
              selected_index = a;
      end
      tied = selected_index;
    end

    if (tied >= 0) begin
      refresh();
      code = codes[tied];
      if (code < 0) begin
        above = 1'bx;
      end else begin
        margin = -transition_mv(tied, code);
        // triangular, at most noise_steps of a step
        noise = noise_steps * step_mv[tied] * (uniform() + uniform() - 1.0);
        above = margin + noise > 0.0;
        if ((margin > 0.0) != above)
          noisy_decisions++;
      end
      value[2 * (tied % 8)] = above ^ ((tied / 8) % 2);
    end

    if (stuck_bit >= 0)
      value[stuck_bit] = stuck_value;

    delay = DECISION_MIN_NS + (DECISION_MAX_NS - DECISION_MIN_NS) * uniform();
    fine <= #(delay) value;
  end

endmodule
