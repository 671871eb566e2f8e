// Sequencer logic testbench

`timescale 1ns / 1ps

module eis_seq_tb;

  localparam real CLOCK_NS    = 20.0;
  localparam real SAMPLE_NS   = 5.0;
  localparam int  CYCLE_LIMIT = 6000;
  localparam int  TRACE_LIMIT = 140;
  localparam real PI          = 3.14159265358979;

  // Sequence lengths in clock cycles
  localparam int SYNC_CYCLES      = 2;
  localparam int AZ_BYPASS_CYCLES = 24;
  localparam int AZ_CYCLES        = 32;
  localparam int RELEASE_CYCLES   = 2;
  localparam int SETTLE_CYCLES    = 32;
  localparam int SEARCH_CYCLES    = 18;
  localparam int BITS             = 6;
  localparam int VALID_CYCLE      = SYNC_CYCLES + AZ_CYCLES + RELEASE_CYCLES + SETTLE_CYCLES
                                    + SEARCH_CYCLES + 1;

  typedef logic [TRACE_LIMIT:1] trace_t;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  real        rf_peak_v    = 0.0;
  real        rf_phase_deg = 0.0;
  logic       cmp;
  logic       pd_n, rf_short, az1, az2, bypass, strobe, row0_n, col0_n, valid;
  logic [7:1] row_high, col_high;
  logic [5:0] code;
  logic       pd;
  logic [7:0] row, col;

  eis_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .cmp      (cmp),
    .pd_n     (pd_n),
    .rf_short (rf_short),
    .az1      (az1),
    .az2      (az2),
    .bypass   (bypass),
    .strobe   (strobe),
    .row0_n   (row0_n),
    .row      (row_high),
    .col0_n   (col0_n),
    .col      (col_high),
    .code     (code),
    .valid    (valid)
  );

  eis_model model (
    .rf_peak_v    (rf_peak_v),
    .rf_phase_deg (rf_phase_deg),
    .pd_n         (pd_n),
    .rf_short     (rf_short),
    .az1          (az1),
    .az2          (az2),
    .bypass       (bypass),
    .strobe       (strobe),
    .row0_n       (row0_n),
    .row          (row_high),
    .col0_n       (col0_n),
    .col          (col_high),
    .cmp          (cmp)
  );

  // Check the controls as the macro sees them, with eis_pgate's inverters
  assign pd  = !pd_n;
  assign row = {row_high, !row0_n};
  assign col = {col_high, !col0_n};

  always #(CLOCK_NS / 2) clk = ~clk;

  // Bound the bench by a cycle count
  // A bench that hangs must stop without a failures line and with a non-zero status.
  int cycles = 0;

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLE_LIMIT) begin
      $display("bench stopped after %0d cycles without reaching its end", CYCLE_LIMIT);
      $fatal(1);
    end
  end

  // Count checks and report each failure
  int    checks   = 0;
  int    failures = 0;
  string case_name = "power-up";

  task automatic check(input bit passed, input string what);
    checks++;
    if (!passed) begin
      failures++;
      $display("check failed in %s at %0t ps: %s", case_name, $time, what);
    end
  endtask

  // Decode the selected DAC code, -1 unless row and col are each one-hot
  function automatic int select_code(input logic [7:0] rows, input logic [7:0] cols);
    int row_index = -1;
    int col_index = -1;
    if ($isunknown(rows) || $isunknown(cols)) return -1;
    if ($countones(rows) != 1 || $countones(cols) != 1) return -1;
    for (int index = 0; index < 8; index++) begin
      if (rows[index]) row_index = index;
      if (cols[index]) col_index = index;
    end
    return 8 * row_index + col_index;
  endfunction

  // Check the state held while the sequencer is idle or cleared
  task automatic check_idle(input string when);
    check(pd === 1'b1, $sformatf("pd is %b %s, expected 1", pd, when));
    check({rf_short, az1, az2, bypass, strobe} === 5'b0,
          $sformatf("rf_short az1 az2 bypass strobe are %b%b%b%b%b %s, expected all low",
                    rf_short, az1, az2, bypass, strobe, when));
    check(select_code(row, col) == 0,
          $sformatf("row %b col %b %s, expected code 0 selected", row, col, when));
    check(valid === 1'b0, $sformatf("valid is %b %s, expected 0", valid, when));
  endtask

  // Compute the comparator level from the model's own equations and parameters
  function automatic real comparator_mv(input real peak, input real phase);
    real mixer_gain, ifamp_gain, lag_rad;
    mixer_gain = 10.0 ** (model.MIXER_GAIN_DB / 20.0);
    ifamp_gain = 10.0 ** (model.IFAMP_GAIN_DB / 20.0);
    lag_rad    = model.MIXER_LAG_DEG * PI / 180.0;
    return 1.0e3 * ifamp_gain * mixer_gain * peak * $cos(phase * PI / 180.0 - lag_rad)
           / $cos(lag_rad) + model.OFFSET_MV;
  endfunction

  function automatic real code_mv();
    return model.DAC_FULL_SCALE_MV / 64.0;
  endfunction

  // Find the peak at the pin that puts the level at a position in codes
  function automatic real peak_at(input real position);
    return peak_for_mv(position * code_mv());
  endfunction

  function automatic real peak_for_mv(input real level_mv);
    return (level_mv - model.OFFSET_MV) / (comparator_mv(1.0, 0.0) - model.OFFSET_MV);
  endfunction

  // Estimate the share of a step left unsettled at the first strobe
  function automatic real settle_residual();
    real time_ns, tau1, tau2;
    time_ns = (SETTLE_CYCLES + 2) * CLOCK_NS;
    tau1    = 1.0e3 / (2.0 * PI * model.LADDER_POLE1_MHZ);
    tau2    = 1.0e3 / (2.0 * PI * model.LADDER_POLE2_MHZ);
    if ((tau1 - tau2) ** 2 < (1.0e-3 * tau2) ** 2)
      return (1.0 + time_ns / tau2) * $exp(-time_ns / tau2);
    return (tau1 * $exp(-time_ns / tau1) - tau2 * $exp(-time_ns / tau2)) / (tau1 - tau2);
  endfunction

  function automatic int clamp_code(input real position);
    if (position < 0.0) return 0;
    if (position >= 63.0) return 63;
    return $floor(position);
  endfunction

  // Keep one sample a cycle of each output
  trace_t      trace_pd, trace_rf_short, trace_az1, trace_az2, trace_bypass, trace_strobe;
  trace_t      trace_valid, trace_cmp;
  logic [7:0]  trace_row     [1:TRACE_LIMIT];
  logic [7:0]  trace_col     [1:TRACE_LIMIT];
  logic [5:0]  trace_code    [1:TRACE_LIMIT];
  logic [28:0] trace_outputs [1:TRACE_LIMIT];
  int          trace_length;

  // Test for unknown bits through a function argument
  // Icarus 13 gives $isunknown of an array word with a variable index as 1 whatever it holds.
  function automatic bit has_unknown(input logic [28:0] outputs);
    return $isunknown(outputs);
  endfunction

  function automatic int first_high(input trace_t trace, input int from);
    for (int index = from; index <= trace_length; index++)
      if (trace[index] === 1'b1) return index;
    return 0;
  endfunction

  function automatic int count_high(input trace_t trace, input int from, input int to);
    int count = 0;
    for (int index = from; index <= to && index <= trace_length; index++)
      if (trace[index] === 1'b1) count++;
    return count;
  endfunction

  function automatic int run_length(input trace_t trace, input int from);
    int count = 0;
    if (from == 0) return 0;
    for (int index = from; index <= trace_length && trace[index] === 1'b1; index++) count++;
    return count;
  endfunction

  // Record until valid has been held, en is dropped or the trace is full
  task automatic record(input int hold_cycles, input int drop_cycle);
    int  held = 0;
    bit  done = 0;
    trace_length = 0;
    while (!done && trace_length < TRACE_LIMIT) begin
      @(posedge clk);
      #(SAMPLE_NS);
      trace_length++;
      trace_pd[trace_length]       = pd;
      trace_rf_short[trace_length] = rf_short;
      trace_az1[trace_length]      = az1;
      trace_az2[trace_length]      = az2;
      trace_bypass[trace_length]   = bypass;
      trace_strobe[trace_length]   = strobe;
      trace_valid[trace_length]    = valid;
      trace_cmp[trace_length]      = cmp;
      trace_row[trace_length]      = row;
      trace_col[trace_length]      = col;
      trace_code[trace_length]     = code;
      trace_outputs[trace_length]  = {pd, rf_short, az1, az2, bypass, strobe, row, col, code, valid};
      if (trace_length == drop_cycle) done = 1;
      if (valid === 1'b1) begin
        held++;
        if (held >= hold_cycles) done = 1;
      end
    end
  endtask

  // Check a whole conversion against the sequence and the model's code
  task automatic check_conversion(input int code_low, input int code_high);
    int pd_fall, bypass_run, az1_run, az2_run, short_run;
    int az1_end, az2_end, short_end, first_trial, valid_rise, strobe_at, decided, trial;
    int strobe_count;
    logic [5:0] result;

    // Check that every output is known
    for (int index = 1; index <= trace_length; index++)
      check(!has_unknown(trace_outputs[index]),
            $sformatf("an output is unknown in cycle %0d (%b)", index, trace_outputs[index]));

    // Check the synchroniser and the idle state ahead of it
    pd_fall = 0;
    for (int index = 1; index <= trace_length && pd_fall == 0; index++)
      if (trace_pd[index] === 1'b0) pd_fall = index;
    check(pd_fall == SYNC_CYCLES + 1,
          $sformatf("pd falls in cycle %0d, so the synchroniser takes %0d cycles, expected %0d",
                    pd_fall, pd_fall - 1, SYNC_CYCLES));
    for (int index = 1; index < pd_fall; index++)
      check({trace_rf_short[index], trace_az1[index], trace_az2[index], trace_bypass[index],
             trace_strobe[index], trace_valid[index]} === 6'b0
            && select_code(trace_row[index], trace_col[index]) == 0,
            $sformatf("a control moves in cycle %0d, before pd falls", index));
    if (pd_fall == 0) return;

    // Check the auto-zero phases, bypass in the first part only
    bypass_run = run_length(trace_bypass, pd_fall);
    check(bypass_run == AZ_BYPASS_CYCLES,
          $sformatf("bypass is high for %0d cycles from pd falling, expected %0d",
                    bypass_run, AZ_BYPASS_CYCLES));
    check(count_high(trace_bypass, 1, trace_length) == bypass_run,
          $sformatf("bypass is high in %0d cycles outside the first auto-zero part",
                    count_high(trace_bypass, 1, trace_length) - bypass_run));
    az1_run = run_length(trace_az1, pd_fall);
    check(az1_run == AZ_CYCLES,
          $sformatf("auto-zero (az1 high) lasts %0d cycles, expected %0d", az1_run, AZ_CYCLES));
    check(az1_run - bypass_run == AZ_CYCLES - AZ_BYPASS_CYCLES,
          $sformatf("auto-zero after the bypass lasts %0d cycles, expected %0d",
                    az1_run - bypass_run, AZ_CYCLES - AZ_BYPASS_CYCLES));
    az2_run   = run_length(trace_az2, pd_fall);
    short_run = run_length(trace_rf_short, pd_fall);
    check(count_high(trace_az1, 1, trace_length) == az1_run
          && count_high(trace_az2, 1, trace_length) == az2_run
          && count_high(trace_rf_short, 1, trace_length) == short_run,
          "az1, az2 or rf_short rises again after its release");

    // Check the release order, one edge each
    az1_end   = pd_fall + az1_run;
    az2_end   = pd_fall + az2_run;
    short_end = pd_fall + short_run;
    check(az1_run > 0 && az2_end == az1_end + 1,
          $sformatf("az2 falls in cycle %0d, expected one cycle after az1 (cycle %0d)",
                    az2_end, az1_end));
    check(az2_run > 0 && short_end == az2_end + 1,
          $sformatf("rf_short falls in cycle %0d, expected one cycle after az2 (cycle %0d)",
                    short_end, az2_end));
    check(short_end - az1_end == RELEASE_CYCLES,
          $sformatf("release takes %0d cycles, expected %0d", short_end - az1_end,
                    RELEASE_CYCLES));

    // Check the settling time up to the first trial
    first_trial = 0;
    for (int index = short_end; index <= trace_length && first_trial == 0; index++)
      if (select_code(trace_row[index], trace_col[index]) != 0) first_trial = index;
    check(first_trial - short_end == SETTLE_CYCLES,
          $sformatf("the first trial comes %0d cycles after rf_short falls, expected %0d",
                    first_trial - short_end, SETTLE_CYCLES));
    for (int index = 1; index < first_trial; index++)
      check(select_code(trace_row[index], trace_col[index]) == 0,
            $sformatf("code %0d selected in cycle %0d, before the search",
                      select_code(trace_row[index], trace_col[index]), index));

    // Check the strobes, their timing and the trial at each
    strobe_count = count_high(trace_strobe, 1, trace_length);
    check(strobe_count == BITS, $sformatf("%0d strobes, expected %0d", strobe_count, BITS));
    decided = 0;
    for (int bit_number = 0; bit_number < BITS && first_trial > 0; bit_number++) begin
      strobe_at = first_trial + 2 + 3 * bit_number;
      check(strobe_at <= trace_length && trace_strobe[strobe_at] === 1'b1
            && trace_strobe[strobe_at - 1] === 1'b0
            && trace_strobe[strobe_at + 1] === 1'b0,
            $sformatf("strobe %0d is not high in cycle %0d alone", bit_number + 1, strobe_at));
      trial = select_code(trace_row[strobe_at], trace_col[strobe_at]);
      check(trial >= 0, $sformatf("row %b col %b at strobe %0d, expected one-hot each",
                                  trace_row[strobe_at], trace_col[strobe_at], bit_number + 1));
      check(trial == (decided | (1 << (BITS - 1 - bit_number))),
            $sformatf("trial code %0d at strobe %0d, expected %0d", trial, bit_number + 1,
                      decided | (1 << (BITS - 1 - bit_number))));
      if (trace_cmp[strobe_at] === 1'b1) decided |= 1 << (BITS - 1 - bit_number);
    end

    // Check the end of the search, valid and pd
    valid_rise = first_high(trace_valid, 1);
    check(valid_rise == VALID_CYCLE,
          $sformatf("valid rises in cycle %0d, expected %0d", valid_rise, VALID_CYCLE));
    check(valid_rise - first_trial == SEARCH_CYCLES,
          $sformatf("the search takes %0d cycles, expected %0d", valid_rise - first_trial,
                    SEARCH_CYCLES));
    if (valid_rise == 0) return;
    check(count_high(trace_pd, pd_fall, valid_rise - 1) == 0,
          "pd rises before the search ends");
    check(count_high(trace_strobe, valid_rise, trace_length) == 0, "strobe after valid");
    result = trace_code[valid_rise];
    $display("%s: code %0d, model %0d to %0d", case_name, result, code_low, code_high);
    check(result == decided,
          $sformatf("code %0d registered, but the comparator's decisions give %0d", result,
                    decided));
    if (code_low == code_high)
      check(result == code_low,
            $sformatf("code %0d, expected %0d from the model", result, code_low));
    else
      check(result >= code_low && result <= code_high,
            $sformatf("code %0d, expected %0d or %0d from the model", result, code_low,
                      code_high));

    // Check valid, code and the idle controls while en stays high
    for (int index = valid_rise; index <= trace_length; index++) begin
      check(trace_valid[index] === 1'b1 && trace_code[index] === result,
            $sformatf("valid %b code %0d in cycle %0d, expected 1 and %0d held until en falls",
                      trace_valid[index], trace_code[index], index, result));
      check(trace_pd[index] === 1'b1 && {trace_rf_short[index], trace_az1[index],
            trace_az2[index], trace_bypass[index]} === 4'b0
            && select_code(trace_row[index], trace_col[index]) == 0,
            $sformatf("pd and the controls are not idle in cycle %0d, after the search", index));
    end
  endtask

  // Drop en between clock edges, check the clear and hold en low
  task automatic enable_low(input int low_cycles);
    realtime fall_time;
    #(CLOCK_NS / 2 - SAMPLE_NS + 2.0);
    fall_time = $realtime;
    en = 1'b0;
    #1;
    check_idle("1 ns after en falls");
    for (int index = 1; index <= low_cycles; index++) begin
      @(posedge clk);
      #(SAMPLE_NS);
      check_idle($sformatf("in cycle %0d of en low", index));
    end
    #(fall_time + low_cycles * CLOCK_NS - $realtime);
  endtask

  // Set the tone and the codes that the model allows
  int code_low, code_high;

  task automatic set_tone(input real peak, input real phase);
    real position, margin;
    rf_peak_v    = peak;
    rf_phase_deg = phase;
    position     = comparator_mv(peak, phase) / code_mv();
    margin       = 0.02 + 1.25 * settle_residual() * (position < 0.0 ? -position : position);
    code_low     = clamp_code(position - margin);
    code_high    = clamp_code(position + margin);
  endtask

  // Convert one tone from en rising, exactly three cycles after it fell
  task automatic convert(input string name, input real peak, input real phase,
                         input int hold_cycles);
    case_name = name;
    set_tone(peak, phase);
    en = 1'b1;
    record(hold_cycles, 0);
    check_conversion(code_low, code_high);
    enable_low(3);
  endtask

  // Convert with en rising at a given time after a clock edge
  task automatic convert_at(input string name, input real peak, input real phase,
                            input real rise_ns);
    case_name = name;
    set_tone(peak, phase);
    @(posedge clk);
    #(rise_ns);
    en = 1'b1;
    record(3, 0);
    check_conversion(code_low, code_high);
    enable_low(3);
  endtask

  // Drop en in a given cycle of a conversion
  task automatic drop_enable(input string name, input int drop_cycle);
    case_name = name;
    set_tone(peak_at(40.5), 0.0);
    en = 1'b1;
    record(1, drop_cycle);
    check(trace_length == drop_cycle,
          $sformatf("the conversion ended in cycle %0d, before en fell", trace_length));
    check(count_high(trace_valid, 1, trace_length) == 0, "valid rises before en falls");
    $display("%s: en fell in cycle %0d", case_name, trace_length);
    enable_low(3);
  endtask

  // Assert rst_n in a conversion and release it between clock edges with en high
  task automatic reset_release(input string name, input int assert_cycle, input real release_ns);
    case_name = name;
    set_tone(peak_at(25.5), 0.0);
    en = 1'b1;
    record(1, assert_cycle);
    #(CLOCK_NS / 2 - SAMPLE_NS + 3.0);
    rst_n = 1'b0;
    #1;
    check_idle("1 ns after rst_n falls");
    repeat (4) begin
      @(posedge clk);
      #(SAMPLE_NS);
      check_idle("while rst_n is low");
    end
    @(posedge clk);
    #(release_ns);
    rst_n = 1'b1;
    record(2, 0);
    check_conversion(code_low, code_high);
    enable_low(3);
  endtask

  initial begin
    // Assert reset at 1 ns, as at power-up
    // rst_n and en start unknown, because inputs declared low at time zero give run_n no
    // falling edge that Icarus sees, and the clear would never act.
    #1;
    rst_n = 1'b0;
    en    = 1'b0;
    #1;
    check_idle("1 ns after reset");
    repeat (3) @(posedge clk);
    #7;
    rst_n = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #(SAMPLE_NS);
      check_idle("after reset with en low");
    end
    $display("code %.4f mV, settling residual %.2e at the first strobe", code_mv(),
             settle_residual());

    // Convert tones across the range, en low for three cycles between them
    convert("no tone",            0.0,             0.0,   1);
    convert("-55 dBm",            0.562e-3,        0.0,   4);
    convert("-52 dBm",            0.794e-3,        0.0,   4);
    convert("-46 dBm",            1.585e-3,        0.0,   4);
    convert("above full scale",   2.5e-3,          0.0,   4);
    convert("code 63",            peak_at(63.5),   0.0,   4);
    convert("code 62",            peak_at(62.5),   0.0,   4);
    convert("code 42",            peak_at(42.5),   0.0,  25);
    convert("code 21",            peak_at(21.5),   0.0,   4);
    convert("code 1",             peak_at(1.5),    0.0,   4);
    convert("code 0 with a tone", peak_at(0.5),    0.0,   4);
    convert("threshold of 32",    peak_at(32.0),   0.0,   4);
    convert("60 degrees",         1.0e-3,         60.0,   4);
    convert("anti-phase",         1.0e-3,        180.0,   4);
    convert("100 degrees",        1.0e-3,        100.0,   4);

    // Convert with en rising at other points of the clock cycle
    convert_at("en rising 1 ns after an edge",  peak_at(11.5), 0.0,  1.0);
    convert_at("en rising 11 ns after an edge", peak_at(52.5), 0.0, 11.0);
    convert_at("en rising 19 ns after an edge", peak_at(36.5), 0.0, 19.0);

    // Drop en in each phase, each time followed by a clean conversion
    drop_enable("en dropped in the synchroniser", 2);
    convert("conversion after a drop in the synchroniser", 0.794e-3, 0.0, 2);
    drop_enable("en dropped in the bypassed auto-zero", 12);
    convert("conversion after a drop in auto-zero", 0.794e-3, 0.0, 2);
    drop_enable("en dropped in the release", 35);
    convert("conversion after a drop in the release", peak_at(17.5), 0.0, 2);
    drop_enable("en dropped in settling", 50);
    convert("conversion after a drop in settling", peak_at(48.5), 0.0, 2);
    drop_enable("en dropped at the first strobe", 71);
    convert("conversion after a drop at a strobe", peak_at(9.5), 0.0, 2);
    drop_enable("en dropped at the last strobe", 86);
    convert("conversion after a drop at the last strobe", peak_at(58.5), 0.0, 2);

    // Release rst_n between clock edges with en high
    reset_release("rst_n released 1 ns after an edge",  40, 1.0);
    reset_release("rst_n released 10 ns after an edge", 75, 10.0);
    reset_release("rst_n released 19 ns after an edge", 10, 19.0);
    convert("conversion after the reset cases", 0.562e-3, 0.0, 2);

    $display("checks = %0d", checks);
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
