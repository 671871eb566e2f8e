// Sequencer logic testbench

`timescale 1ns / 1ps

module eis_seq_tb;

  localparam real CLOCK_NS      = 20.0;
  localparam real SAMPLE_NS     = 5.0;
  localparam int  CYCLE_LIMIT   = 16000;
  localparam int  TRACE_LIMIT   = 240;
  localparam real PI            = 3.14159265358979;
  localparam real MODE_DROP_NS  = 20.0;
  localparam real MODE_SETUP_NS = 1.0;

  // Sequence lengths in clock cycles
  localparam int SYNC_CYCLES       = 2;
  localparam int AZ_BYPASS_CYCLES  = 24;
  localparam int AZ_CYCLES         = 32;
  localparam int RELEASE_CYCLES    = 2;
  localparam int SETTLE_CYCLES     = 32;
  localparam int SEARCH_CYCLES     = 18;
  localparam int BITS              = 6;
  localparam int BIT_CYCLES        = 3;
  localparam int CONVERSION_CYCLES = AZ_CYCLES + RELEASE_CYCLES + SETTLE_CYCLES + SEARCH_CYCLES;
  localparam int VALID_CYCLE       = SYNC_CYCLES + CONVERSION_CYCLES + 1;
  localparam int QUADRATURE_VALID_CYCLE = VALID_CYCLE + CONVERSION_CYCLES + 2;

  // Longest valid time from en in each mode
  localparam real POWER_VALID_NS      = 2000.0;
  localparam real QUADRATURE_VALID_NS = 4000.0;

  // eis_pgate's wake-up from en to ready, shortest, middle and longest over its corners
  localparam real WAKE_SHORT_NS  = 30.0;
  localparam real WAKE_MIDDLE_NS = 51.0;
  localparam real WAKE_LONG_NS   = 72.0;

  typedef logic [TRACE_LIMIT:1] trace_t;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       mode = 1'b0;
  real        rf_peak_v    = 0.0;
  real        rf_phase_deg = 0.0;
  logic       cmp;
  logic       pd_n, rf_short, az1, az2, bypass, strobe, row0_n, col0_n, swap, ref_q, valid;
  logic [7:1] row_high, col_high;
  logic [5:0] code;
  logic [6:0] code_i, code_q;
  logic       pd;
  logic [7:0] row, col;

  // Model eis_pgate's wake-up delay and mode latch
  // ready follows en after the wake-up delay and falls with it at once. A pulse of en
  // shorter than the delay never reaches the sequencer, as on the chip. The latch is
  // transparent while en is low and holds mode from en's rise.
  real  wake_ns = WAKE_SHORT_NS;
  wire  ready;
  logic mode_l;

  assign #(wake_ns, 0.0) ready = en;

  always_latch begin
    if (en === 1'b0) mode_l = mode;
  end

  eis_seq sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (ready),
    .cmp      (cmp),
    .mode     (mode_l),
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
    .swap     (swap),
    .ref_q    (ref_q),
    .code     (code),
    .code_i   (code_i),
    .code_q   (code_q),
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
    .swap         (swap),
    .ref_q        (ref_q),
    .cmp          (cmp)
  );

  // Check the controls as the macro sees them, with eis_pgate's inverters
  assign pd  = !pd_n;
  assign row = {row_high, !row0_n};
  assign col = {col_high, !col0_n};

  always #(CLOCK_NS / 2) clk = ~clk;

  // Move the mode pin a fixed time after en rises
  // -1 leaves the pin alone. A sequencer that read the pin instead of eis_pgate's latch
  // would see the new level at its first edge, which comes 30 to 72 ns after en.
  int mode_after_en = -1;

  always @(posedge en) begin
    if (mode_after_en >= 0) mode <= #(MODE_DROP_NS) 1'(mode_after_en);
  end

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

  // Write sign and magnitude as a signed number, keeping the sign of -0
  function automatic string signed_code(input logic [6:0] value);
    if (value[6]) return $sformatf("-%0d", value[5:0]);
    return $sformatf("%0d", value[5:0]);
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
    check({swap, ref_q} === 2'b0,
          $sformatf("swap ref_q are %b%b %s, expected both low", swap, ref_q, when));
    check({code, code_i, code_q} === 20'b0,
          $sformatf("code %b code_i %b code_q %b %s, expected all zero", code, code_i, code_q,
                    when));
  endtask

  // Compute the comparator level from the model's own equations and parameters
  // The quadrature reference is the in-phase one advanced by 90 degrees.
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

  // Estimate the share of a step left unsettled a number of cycles after release
  function automatic real settle_residual(input int after_release);
    real time_ns, tau1, tau2;
    time_ns = after_release * CLOCK_NS;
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

  // Tell whether a signed code fits the levels that the model allows
  // A level that may lie on either side of zero allows either sign, and the magnitude then
  // reads near 0 on both.
  function automatic bit signed_code_fits(input logic [6:0] value, input real low,
                                          input real high);
    if (value[6] === 1'b0)
      return high >= 0.0 && value[5:0] >= clamp_code(low < 0.0 ? 0.0 : low)
             && value[5:0] <= clamp_code(high);
    return low <= 0.0 && value[5:0] >= clamp_code(high > 0.0 ? 0.0 : -high)
           && value[5:0] <= clamp_code(-low);
  endfunction

  // Keep one sample a cycle of each output, and the time of each sample's clock edge
  trace_t      trace_pd, trace_rf_short, trace_az1, trace_az2, trace_bypass, trace_strobe;
  trace_t      trace_valid, trace_cmp, trace_swap, trace_ref_q;
  logic [7:0]  trace_row     [1:TRACE_LIMIT];
  logic [7:0]  trace_col     [1:TRACE_LIMIT];
  logic [5:0]  trace_code    [1:TRACE_LIMIT];
  logic [6:0]  trace_code_i  [1:TRACE_LIMIT];
  logic [6:0]  trace_code_q  [1:TRACE_LIMIT];
  logic [44:0] trace_outputs [1:TRACE_LIMIT];
  realtime     trace_edge    [1:TRACE_LIMIT];
  int          trace_length;

  // Test for unknown bits through a function argument
  // Icarus 13 gives $isunknown of an array word with a variable index as 1 whatever it holds.
  function automatic bit has_unknown(input logic [44:0] outputs);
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

  // Wait for eis_pgate's ready, checking the cleared outputs at each clock edge before it
  // The edges counted here come ahead of the synchroniser's, so they add to the valid time.
  realtime start_time;
  int      wake_edges;

  task automatic wake_up();
    start_time = $realtime;
    wake_edges = 0;
    while (ready !== 1'b1) begin
      @(posedge clk or posedge ready);
      if (clk === 1'b1 && ready !== 1'b1) begin
        wake_edges++;
        #(SAMPLE_NS);
        check_idle($sformatf("at edge %0d after en, before ready", wake_edges));
      end
    end
    if (mode_after_en >= 0)
      check(mode === 1'(mode_after_en) && mode_l === !mode,
            $sformatf("mode pin %b and latch %b at ready, expected the pin moved and the latch held",
                      mode, mode_l));
  endtask

  // Record until valid has been held, en is dropped or the trace is full
  task automatic record(input int hold_cycles, input int drop_cycle);
    int  held = 0;
    bit  done = 0;
    trace_length = 0;
    while (!done && trace_length < TRACE_LIMIT) begin
      @(posedge clk);
      trace_edge[trace_length + 1] = $realtime;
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
      trace_swap[trace_length]     = swap;
      trace_ref_q[trace_length]    = ref_q;
      trace_row[trace_length]      = row;
      trace_col[trace_length]      = col;
      trace_code[trace_length]     = code;
      trace_code_i[trace_length]   = code_i;
      trace_code_q[trace_length]   = code_q;
      trace_outputs[trace_length]  = {pd, rf_short, az1, az2, bypass, strobe, row, col, swap, ref_q,
                                      code, code_i, code_q, valid};
      if (trace_length == drop_cycle) done = 1;
      if (valid === 1'b1) begin
        held++;
        if (held >= hold_cycles) done = 1;
      end
    end
  endtask

  // Check that every output is known, and find where pd falls
  // Nothing may move before pd falls, two cycles of synchroniser after ready.
  task automatic check_start(output int pd_fall);
    for (int index = 1; index <= trace_length; index++)
      check(!has_unknown(trace_outputs[index]),
            $sformatf("an output is unknown in cycle %0d (%b)", index, trace_outputs[index]));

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
  endtask

  // Check one conversion's auto-zero, release, settling and search from its first cycle
  // The conversion owns the cycles from start to the one where code 0 is selected again.
  // In quadrature the sign is taken at code 0 one bit slot ahead of the MSB trial, and each
  // magnitude bit is kept on the decision XOR the sign.
  task automatic check_phases(input int start, input bit quadrature, output int decided,
                              output bit negative);
    int stop, bypass_run, az1_run, az2_run, short_run, az1_end, az2_end, short_end;
    int first_trial, search_end, strobe_at, sign_at, trial, strobe_count;
    stop     = start + CONVERSION_CYCLES;
    decided  = 0;
    negative = 1'b0;

    // Check the auto-zero phases, bypass in the first part only
    bypass_run = run_length(trace_bypass, start);
    check(bypass_run == AZ_BYPASS_CYCLES,
          $sformatf("bypass is high for %0d cycles from cycle %0d, expected %0d",
                    bypass_run, start, AZ_BYPASS_CYCLES));
    check(count_high(trace_bypass, start, stop) == bypass_run,
          $sformatf("bypass is high in %0d cycles outside the first auto-zero part",
                    count_high(trace_bypass, start, stop) - bypass_run));
    az1_run = run_length(trace_az1, start);
    check(az1_run == AZ_CYCLES,
          $sformatf("auto-zero (az1 high) lasts %0d cycles, expected %0d", az1_run, AZ_CYCLES));
    check(az1_run - bypass_run == AZ_CYCLES - AZ_BYPASS_CYCLES,
          $sformatf("auto-zero after the bypass lasts %0d cycles, expected %0d",
                    az1_run - bypass_run, AZ_CYCLES - AZ_BYPASS_CYCLES));
    az2_run   = run_length(trace_az2, start);
    short_run = run_length(trace_rf_short, start);
    check(count_high(trace_az1, start, stop) == az1_run
          && count_high(trace_az2, start, stop) == az2_run
          && count_high(trace_rf_short, start, stop) == short_run,
          "az1, az2 or rf_short rises again after its release");

    // Check the release order, one edge each
    az1_end   = start + az1_run;
    az2_end   = start + az2_run;
    short_end = start + short_run;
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
    for (int index = short_end; index <= stop && index <= trace_length && first_trial == 0;
         index++)
      if (select_code(trace_row[index], trace_col[index]) != 0) first_trial = index;
    check(first_trial - short_end == SETTLE_CYCLES,
          $sformatf("the first trial comes %0d cycles after rf_short falls, expected %0d",
                    first_trial - short_end, SETTLE_CYCLES));
    for (int index = start; index < first_trial; index++)
      check(select_code(trace_row[index], trace_col[index]) == 0,
            $sformatf("code %0d selected in cycle %0d, before the search",
                      select_code(trace_row[index], trace_col[index]), index));
    if (first_trial == 0) return;

    // Check the strobe count, one more in quadrature for the sign
    strobe_count = count_high(trace_strobe, start, stop);
    check(strobe_count == BITS + quadrature,
          $sformatf("%0d strobes, expected %0d", strobe_count, BITS + quadrature));

    // Check the sign decision at code 0 and the crossbar that follows it
    // swap may move only while code 0 is selected, and holds the sign through the search.
    if (quadrature) begin
      sign_at = first_trial - BIT_CYCLES;
      check(trace_strobe[sign_at] === 1'b1 && trace_strobe[sign_at - 1] === 1'b0
            && trace_strobe[sign_at + 1] === 1'b0,
            $sformatf("the sign strobe is not high in cycle %0d alone", sign_at));
      check(select_code(trace_row[sign_at], trace_col[sign_at]) == 0,
            $sformatf("code %0d selected at the sign strobe, expected 0",
                      select_code(trace_row[sign_at], trace_col[sign_at])));
      check(trace_cmp[sign_at] !== 1'bx && trace_cmp[sign_at] !== 1'bz,
            $sformatf("the sign decision in cycle %0d is unknown", sign_at));
      negative = trace_strobe[sign_at] === 1'b1 && trace_cmp[sign_at] !== 1'b1;
      check(count_high(trace_swap, start, sign_at) == 0,
            $sformatf("swap is high before the sign decision in cycle %0d", sign_at + 1));
      for (int index = sign_at + 1; index < stop && index <= trace_length; index++)
        check(trace_swap[index] === negative,
              $sformatf("swap is %b in cycle %0d, expected the sign %b from the decision",
                        trace_swap[index], index, negative));
      if (stop + 1 <= trace_length)
        check(trace_swap[stop + 1] === 1'b0,
              $sformatf("swap is still high in cycle %0d, one cycle after code 0 returns",
                        stop + 1));
    end

    // Check the strobes, their timing and the trial at each
    for (int bit_number = 0; bit_number < BITS; bit_number++) begin
      strobe_at = first_trial + 2 + BIT_CYCLES * bit_number;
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
      if ((trace_cmp[strobe_at] ^ negative) === 1'b1) decided |= 1 << (BITS - 1 - bit_number);
    end

    // Check the end of the search and pd through it
    search_end = 0;
    for (int index = first_trial; index <= trace_length && search_end == 0; index++)
      if (select_code(trace_row[index], trace_col[index]) == 0) search_end = index;
    check(search_end - first_trial == SEARCH_CYCLES,
          $sformatf("the search takes %0d cycles, expected %0d", search_end - first_trial,
                    SEARCH_CYCLES));
    check(count_high(trace_pd, start, stop - 1) == 0, "pd rises before the search ends");
  endtask

  // Check the held state after valid: codes, pd high, controls idle and code 0 selected
  task automatic check_held(input int valid_rise, input bit quadrature);
    for (int index = valid_rise; index <= trace_length; index++) begin
      check(trace_valid[index] === 1'b1 && trace_code[index] === trace_code[valid_rise]
            && trace_code_i[index] === trace_code_i[valid_rise]
            && trace_code_q[index] === trace_code_q[valid_rise],
            $sformatf("valid %b code %0d code_i %b code_q %b in cycle %0d, expected 1 and the codes of cycle %0d held until en falls",
                      trace_valid[index], trace_code[index], trace_code_i[index],
                      trace_code_q[index], index, valid_rise));
      check(trace_pd[index] === 1'b1 && {trace_rf_short[index], trace_az1[index],
            trace_az2[index], trace_bypass[index]} === 4'b0
            && select_code(trace_row[index], trace_col[index]) == 0,
            $sformatf("pd and the controls are not idle in cycle %0d, after the search", index));
      check(trace_ref_q[index] === quadrature,
            $sformatf("ref_q %b in cycle %0d after valid, expected %b", trace_ref_q[index],
                      index, quadrature));
      if (index > valid_rise)
        check(trace_swap[index] === 1'b0,
              $sformatf("swap %b in cycle %0d after valid, expected 0", trace_swap[index],
                        index));
    end
  endtask

  // Check the valid time from en or the release of reset
  int power_valid_cycles      = 0;
  int quadrature_valid_cycles = 0;

  task automatic check_valid_time(input int valid_rise, input bit quadrature);
    real valid_ns;
    int  edges;
    valid_ns = trace_edge[valid_rise] - start_time;
    edges    = wake_edges + valid_rise;
    check(valid_ns <= (quadrature ? QUADRATURE_VALID_NS : POWER_VALID_NS),
          $sformatf("valid comes %.1f ns after the start, expected at most %.0f ns", valid_ns,
                    quadrature ? QUADRATURE_VALID_NS : POWER_VALID_NS));
    if (quadrature && edges > quadrature_valid_cycles) quadrature_valid_cycles = edges;
    if (!quadrature && edges > power_valid_cycles) power_valid_cycles = edges;
    $display("%s: valid at clock edge %0d, %.1f ns after the start", case_name, edges,
             valid_ns);
  endtask

  // Check a whole power-mode conversion against the sequence and the model's code
  task automatic check_conversion(input int code_low, input int code_high);
    int pd_fall, decided, valid_rise;
    bit negative;
    logic [5:0] result;

    check_start(pd_fall);
    if (pd_fall == 0) return;
    check_phases(pd_fall, 1'b0, decided, negative);

    // Check that quadrature's outputs stay low
    check(count_high(trace_swap, 1, trace_length) == 0
          && count_high(trace_ref_q, 1, trace_length) == 0,
          "swap or ref_q rises in the power mode");
    for (int index = 1; index <= trace_length; index++)
      check(trace_code_i[index] === 7'd0 && trace_code_q[index] === 7'd0,
            $sformatf("code_i %b code_q %b in cycle %0d of the power mode, expected zero",
                      trace_code_i[index], trace_code_q[index], index));

    // Check valid and the code
    valid_rise = first_high(trace_valid, 1);
    check(valid_rise == VALID_CYCLE,
          $sformatf("valid rises in cycle %0d, expected %0d", valid_rise, VALID_CYCLE));
    if (valid_rise == 0) return;
    check_valid_time(valid_rise, 1'b0);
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
    check_held(valid_rise, 1'b0);
  endtask

  // Check a quadrature measurement, its two conversions and its signed codes
  real level_i_low, level_i_high, level_q_low, level_q_high;

  task automatic check_quadrature();
    int pd_fall, in_phase_end, idle, quadrature_start, valid_rise;
    int magnitude_i, magnitude_q;
    bit negative_i, negative_q;
    logic [6:0] result_i, result_q;

    check_start(pd_fall);
    if (pd_fall == 0) return;

    // Check the in-phase conversion, then the idle cycle, then the quadrature one
    check_phases(pd_fall, 1'b1, magnitude_i, negative_i);
    in_phase_end     = pd_fall + CONVERSION_CYCLES;
    idle             = in_phase_end + 1;
    quadrature_start = in_phase_end + 2;
    for (int index = in_phase_end; index <= idle && index <= trace_length; index++)
      check({trace_rf_short[index], trace_az1[index], trace_az2[index], trace_bypass[index],
             trace_strobe[index], trace_valid[index]} === 6'b0
            && select_code(trace_row[index], trace_col[index]) == 0,
            $sformatf("a control moves in cycle %0d, between the two conversions", index));
    check(first_high(trace_ref_q, 1) == idle,
          $sformatf("ref_q rises in cycle %0d, expected %0d, the idle cycle between the conversions",
                    first_high(trace_ref_q, 1), idle));
    check(count_high(trace_ref_q, idle, trace_length) == trace_length - idle + 1,
          "ref_q falls before en");
    check_phases(quadrature_start, 1'b1, magnitude_q, negative_q);
    check(count_high(trace_pd, pd_fall, quadrature_start + CONVERSION_CYCLES - 1) == 0,
          "pd rises between the two conversions");

    // Check that swap moves only while code 0 is selected
    for (int index = 2; index <= trace_length; index++)
      if (trace_swap[index] !== trace_swap[index - 1])
        check(select_code(trace_row[index], trace_col[index]) == 0
              && select_code(trace_row[index - 1], trace_col[index - 1]) == 0,
              $sformatf("swap moves in cycle %0d while code %0d is selected", index,
                        select_code(trace_row[index], trace_col[index])));

    // Check that code stays zero, and code_i and code_q until valid
    valid_rise = first_high(trace_valid, 1);
    for (int index = 1; index <= trace_length; index++) begin
      check(trace_code[index] === 6'd0,
            $sformatf("code %0d in cycle %0d of quadrature mode, expected 0", trace_code[index],
                      index));
      if (valid_rise == 0 || index < valid_rise)
        check(trace_code_i[index] === 7'd0 && trace_code_q[index] === 7'd0,
              $sformatf("code_i %b code_q %b in cycle %0d before valid, expected zero",
                        trace_code_i[index], trace_code_q[index], index));
    end

    // Check valid and the signed codes
    check(valid_rise == QUADRATURE_VALID_CYCLE,
          $sformatf("valid rises in cycle %0d, expected %0d", valid_rise,
                    QUADRATURE_VALID_CYCLE));
    if (valid_rise == 0) return;
    check_valid_time(valid_rise, 1'b1);
    check(count_high(trace_strobe, valid_rise, trace_length) == 0, "strobe after valid");
    result_i = trace_code_i[valid_rise];
    result_q = trace_code_q[valid_rise];
    $display("%s: code_i %s code_q %s, model %.2f to %.2f and %.2f to %.2f", case_name,
             signed_code(result_i), signed_code(result_q), level_i_low, level_i_high,
             level_q_low, level_q_high);
    check(result_i === {negative_i, 6'(magnitude_i)},
          $sformatf("code_i %b registered, but the comparator's decisions give %b", result_i,
                    {negative_i, 6'(magnitude_i)}));
    check(result_q === {negative_q, 6'(magnitude_q)},
          $sformatf("code_q %b registered, but the comparator's decisions give %b", result_q,
                    {negative_q, 6'(magnitude_q)}));
    check(signed_code_fits(result_i, level_i_low, level_i_high),
          $sformatf("code_i %s, expected %.2f to %.2f codes from the model",
                    signed_code(result_i), level_i_low, level_i_high));
    check(signed_code_fits(result_q, level_q_low, level_q_high),
          $sformatf("code_q %s, expected %.2f to %.2f codes from the model",
                    signed_code(result_q), level_q_low, level_q_high));
    check_held(valid_rise, 1'b1);
  endtask

  // Drop en between clock edges, check the clear and hold en low
  // The task returns one setup time ahead of the next rise of en, which the next case
  // spends setting the mode pin.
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
    #(fall_time + low_cycles * CLOCK_NS - MODE_SETUP_NS - $realtime);
  endtask

  // Take the next wake-up delay, so the cases cover each in turn
  int wake_index = 0;

  task automatic next_wake();
    case (wake_index)
      0:       wake_ns = WAKE_SHORT_NS;
      1:       wake_ns = WAKE_MIDDLE_NS;
      default: wake_ns = WAKE_LONG_NS;
    endcase
    wake_index = (wake_index + 1) % 3;
  endtask

  // Set the mode pin one setup time ahead of en, and where it goes 20 ns after en
  task automatic set_mode(input bit level, input int after_en);
    mode          = level;
    mode_after_en = after_en;
    #(MODE_SETUP_NS);
  endtask

  // Set the tone and the codes that the model allows
  int code_low, code_high;

  task automatic set_tone(input real peak, input real phase);
    real position, margin;
    rf_peak_v    = peak;
    rf_phase_deg = phase;
    position     = comparator_mv(peak, phase) / code_mv();
    margin       = 0.02 + 1.25 * settle_residual(SETTLE_CYCLES + 2)
                   * (position < 0.0 ? -position : position);
    code_low     = clamp_code(position - margin);
    code_high    = clamp_code(position + margin);
  endtask

  // Set the tone and the signed levels that the model allows in each conversion
  // The margin is taken at the sign strobe, the earliest decision after release.
  task automatic set_quadrature_tone(input real peak, input real phase);
    real position_i, position_q, margin_i, margin_q, residual;
    rf_peak_v    = peak;
    rf_phase_deg = phase;
    residual     = settle_residual(SETTLE_CYCLES + 2 - BIT_CYCLES - 2);
    position_i   = comparator_mv(peak, phase) / code_mv();
    position_q   = comparator_mv(peak, phase - 90.0) / code_mv();
    margin_i     = 0.02 + 1.25 * residual * (position_i < 0.0 ? -position_i : position_i);
    margin_q     = 0.02 + 1.25 * residual * (position_q < 0.0 ? -position_q : position_q);
    level_i_low  = position_i - margin_i;
    level_i_high = position_i + margin_i;
    level_q_low  = position_q - margin_q;
    level_q_high = position_q + margin_q;
  endtask

  // Convert one tone from en rising, exactly three cycles after it fell
  task automatic convert(input string name, input real peak, input real phase,
                         input int hold_cycles);
    case_name = name;
    next_wake();
    set_mode(1'b0, -1);
    set_tone(peak, phase);
    en = 1'b1;
    wake_up();
    record(hold_cycles, 0);
    check_conversion(code_low, code_high);
    enable_low(3);
  endtask

  // Convert in the power mode with the mode pin raised 20 ns after en
  task automatic convert_pin_raised(input string name, input real peak, input real phase);
    case_name = name;
    next_wake();
    set_mode(1'b0, 1);
    set_tone(peak, phase);
    en = 1'b1;
    wake_up();
    record(3, 0);
    check_conversion(code_low, code_high);
    enable_low(3);
  endtask

  // Measure one tone in quadrature, the mode pin dropped 20 ns after en
  task automatic measure(input string name, input real peak, input real phase,
                         input int hold_cycles);
    case_name = name;
    next_wake();
    set_mode(1'b1, 0);
    set_quadrature_tone(peak, phase);
    en = 1'b1;
    wake_up();
    record(hold_cycles, 0);
    check_quadrature();
    enable_low(3);
  endtask

  // Convert with en rising at a given time after a clock edge
  task automatic convert_at(input string name, input real peak, input real phase,
                            input real rise_ns);
    case_name = name;
    next_wake();
    set_mode(1'b0, -1);
    set_tone(peak, phase);
    @(posedge clk);
    #(rise_ns);
    en = 1'b1;
    wake_up();
    record(3, 0);
    check_conversion(code_low, code_high);
    enable_low(3);
  endtask

  // Drop en in a given cycle of a conversion or measurement
  task automatic drop_enable(input string name, input bit quadrature, input int drop_cycle);
    case_name = name;
    next_wake();
    set_mode(quadrature, quadrature ? 0 : -1);
    set_tone(peak_at(40.5), quadrature ? 135.0 : 0.0);
    en = 1'b1;
    wake_up();
    record(1, drop_cycle);
    check(trace_length == drop_cycle,
          $sformatf("the conversion ended in cycle %0d, before en fell", trace_length));
    check(count_high(trace_valid, 1, trace_length) == 0, "valid rises before en falls");
    if (quadrature && drop_cycle > VALID_CYCLE)
      check(trace_ref_q[drop_cycle] === 1'b1,
            $sformatf("ref_q is %b when en falls in cycle %0d, in the second conversion",
                      trace_ref_q[drop_cycle], drop_cycle));
    $display("%s: en fell in cycle %0d", case_name, trace_length);
    enable_low(3);
  endtask

  // Drop en before eis_pgate's ready rises
  task automatic drop_in_wake_up(input string name, input real low_after_ns);
    case_name = name;
    wake_ns   = WAKE_LONG_NS;
    set_mode(1'b1, 0);
    en = 1'b1;
    #(low_after_ns);
    check(ready === 1'b0, $sformatf("ready is %b %.0f ns after en", ready, low_after_ns));
    en = 1'b0;
    #1;
    check_idle("1 ns after en falls in the wake-up");
    repeat (6) begin
      @(posedge clk);
      #(SAMPLE_NS);
      check(ready === 1'b0, "ready rises after en fell");
      check_idle("after en fell in the wake-up");
    end
    $display("%s: en fell %.0f ns after it rose", case_name, low_after_ns);
  endtask

  // Assert rst_n in a conversion and release it between clock edges with en high
  task automatic reset_release(input string name, input bit quadrature, input int assert_cycle,
                               input real release_ns);
    case_name = name;
    next_wake();
    set_mode(quadrature, quadrature ? 0 : -1);
    if (quadrature) set_quadrature_tone(peak_at(25.5), 210.0);
    else            set_tone(peak_at(25.5), 0.0);
    en = 1'b1;
    wake_up();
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
    rst_n      = 1'b1;
    start_time = $realtime;
    wake_edges = 0;
    record(2, 0);
    if (quadrature) check_quadrature();
    else            check_conversion(code_low, code_high);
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
    $display("code %.4f mV, settling residual %.2e at the first strobe and %.2e at the sign strobe",
             code_mv(), settle_residual(SETTLE_CYCLES + 2),
             settle_residual(SETTLE_CYCLES + 2 - BIT_CYCLES - 2));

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
    drop_enable("en dropped in the synchroniser", 1'b0, 2);
    convert("conversion after a drop in the synchroniser", 0.794e-3, 0.0, 2);
    drop_enable("en dropped in the bypassed auto-zero", 1'b0, 12);
    convert("conversion after a drop in auto-zero", 0.794e-3, 0.0, 2);
    drop_enable("en dropped in the release", 1'b0, 35);
    convert("conversion after a drop in the release", peak_at(17.5), 0.0, 2);
    drop_enable("en dropped in settling", 1'b0, 50);
    convert("conversion after a drop in settling", peak_at(48.5), 0.0, 2);
    drop_enable("en dropped at the first strobe", 1'b0, 71);
    convert("conversion after a drop at a strobe", peak_at(9.5), 0.0, 2);
    drop_enable("en dropped at the last strobe", 1'b0, 86);
    convert("conversion after a drop at the last strobe", peak_at(58.5), 0.0, 2);

    // Release rst_n between clock edges with en high
    reset_release("rst_n released 1 ns after an edge",  1'b0, 40, 1.0);
    reset_release("rst_n released 10 ns after an edge", 1'b0, 75, 10.0);
    reset_release("rst_n released 19 ns after an edge", 1'b0, 10, 19.0);
    convert("conversion after the reset cases", 0.562e-3, 0.0, 2);

    // Measure spurs in every quadrant
    measure("quadrant 1 at 30 degrees",   1.0e-3,    30.0, 4);
    measure("quadrant 2 at 135 degrees",  0.562e-3, 135.0, 4);
    measure("quadrant 3 at 200 degrees",  1.585e-3, 200.0, 4);
    measure("quadrant 4 at 300 degrees",  0.794e-3, 300.0, 4);
    measure("quadrant 4 at -60 degrees",  0.794e-3, -60.0, 4);
    measure("quadrant 2 at 100 degrees",  1.0e-3,   100.0, 4);
    measure("quadrant 3 at 250 degrees",  peak_at(42.5) / $cos(20.0 * PI / 180.0), 250.0, 4);

    // Measure spurs on the axes, where one code reads near zero
    measure("on the axis at 0 degrees",   1.0e-3,   0.0, 4);
    measure("on the axis at 90 degrees",  1.0e-3,  90.0, 4);
    measure("on the axis at 180 degrees", 1.0e-3, 180.0, 4);
    measure("on the axis at 270 degrees", 1.0e-3, 270.0, 4);
    measure("code -63 in I",  peak_at(63.5),  180.0, 4);
    measure("code -42 in I",  peak_at(42.5),  180.0, 4);
    measure("code -21 in Q",  peak_at(21.5),  270.0, 4);
    measure("code -1 in Q",   peak_at(1.5),   270.0, 4);

    // Measure near zero, where the sign may go either way only at magnitude 0
    measure("no tone in quadrature",       0.0,              0.0, 4);
    measure("half a code at 45 degrees",   peak_at(0.7),    45.0, 4);
    measure("half a code at 225 degrees",  peak_at(0.7),   225.0, 4);
    measure("1.5 codes at 135 degrees",    peak_at(2.12),  135.0, 4);
    measure("I just above zero",           1.0e-3,          89.5, 4);
    measure("Q just below zero",           1.0e-3,         180.6, 4);

    // Measure above full scale, in three quadrants
    measure("above full scale at 30 degrees",  2.5e-3,  30.0, 4);
    measure("above full scale at 225 degrees", 2.5e-3, 225.0, 4);
    measure("above full scale at 120 degrees", 4.0e-3, 120.0, 25);

    // Alternate the modes, so the latch and the clear see each change
    convert_pin_raised("power mode after quadrature, mode raised after en", 0.794e-3, 0.0);
    measure("quadrature after the power mode", 0.794e-3, 160.0, 2);
    convert("power mode after quadrature", peak_at(30.5), 0.0, 2);
    convert_pin_raised("power mode, mode raised after en again", peak_at(5.5), 0.0);
    measure("quadrature after two power-mode conversions", 0.562e-3, 330.0, 2);

    // Drop en in the second conversion, each time followed by a clean measurement
    drop_in_wake_up("en dropped before ready", 25.0);
    measure("measurement after a drop before ready", 0.562e-3, 45.0, 2);
    drop_enable("en dropped at the first conversion's last strobe", 1'b1, 86);
    measure("measurement after a drop in the first conversion", 0.562e-3, 120.0, 2);
    drop_enable("en dropped in the idle cycle", 1'b1, 88);
    measure("measurement after a drop in the idle cycle", 0.562e-3, 240.0, 2);
    drop_enable("en dropped in the second auto-zero", 1'b1, 100);
    measure("measurement after a drop in the second auto-zero", 0.794e-3, 315.0, 2);
    drop_enable("en dropped at the second sign strobe", 1'b1, 152);
    measure("measurement after a drop at the second sign strobe", 1.0e-3, 10.0, 2);
    drop_enable("en dropped at the second conversion's last strobe", 1'b1, 172);
    measure("measurement after a drop at the last strobe", 1.0e-3, 190.0, 2);
    drop_enable("en dropped in the second conversion before power mode", 1'b1, 130);
    convert("power mode after a drop in the second conversion", peak_at(44.5), 0.0, 2);

    // Release rst_n in quadrature mode with en high
    reset_release("rst_n released 1 ns after an edge in quadrature",  1'b1, 120, 1.0);
    reset_release("rst_n released 10 ns after an edge in quadrature", 1'b1, 60, 10.0);
    reset_release("rst_n released 19 ns after an edge in quadrature", 1'b1, 170, 19.0);
    measure("measurement after the reset cases", 0.562e-3, 135.0, 2);

    $display("valid at most %0d clock edges after en in the power mode, %0d in quadrature mode",
             power_valid_cycles, quadrature_valid_cycles);
    $display("checks = %0d", checks);
    $display("cycles = %0d", cycles);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
