// eisprobe sequencer

`timescale 1ns / 1ps

module eis_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  output logic       pd,
  output logic       rf_short,
  output logic       az1,
  output logic       az2,
  output logic       bypass,
  output logic       strobe,
  output logic [7:0] row,
  output logic [7:0] col,
  output logic [5:0] code,
  output logic       valid
);

  typedef enum logic [2:0] {
    IDLE,
    AZ_BYPASS,
    AZ_HOLD,
    RELEASE,
    SETTLE,
    SEARCH,
    DONE
  } phase_t;

  // Phase lengths in clock cycles
  localparam int AZ_BYPASS_CYCLES = 24;
  localparam int AZ_HOLD_CYCLES   = 8;
  localparam int RELEASE_CYCLES   = 2;
  localparam int SETTLE_CYCLES    = 32;

  // Search step within one bit
  localparam logic [1:0] STEP_TRIAL  = 2'd0;
  localparam logic [1:0] STEP_WAIT   = 2'd1;
  localparam logic [1:0] STEP_STROBE = 2'd2;

  logic       run_n;
  logic       gate_open;
  logic       gclk;
  logic [1:0] start_sync;
  logic       ready;

  phase_t     phase, phase_next;
  logic [4:0] count, count_next;
  logic [2:0] bit_index, bit_index_next;
  logic [1:0] step, step_next;
  logic [5:0] trial, trial_next;
  logic [5:0] code_next;
  logic       valid_next;

  // Clear everything while disabled or in reset
  assign run_n = rst_n & en;

  // Gate the clock ahead of every flop
  // The latch is transparent while clk is low, so the gated clock never has a short pulse
  // from en itself. Only this latch sees clk while en is low.
  always_latch begin
    if (!clk) gate_open = run_n;
  end

  assign gclk = clk & gate_open;

  // Synchronise the release of reset and enable
  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) start_sync <= 2'b00;
    else        start_sync <= {start_sync[0], 1'b1};
  end

  assign ready = start_sync[1];

  // Last count of each timed phase
  function automatic logic [4:0] last_count(input phase_t timed);
    case (timed)
      AZ_BYPASS: last_count = 5'(AZ_BYPASS_CYCLES - 1);
      AZ_HOLD:   last_count = 5'(AZ_HOLD_CYCLES - 1);
      RELEASE:   last_count = 5'(RELEASE_CYCLES - 1);
      SETTLE:    last_count = 5'(SETTLE_CYCLES - 1);
      default:   last_count = 5'd0;
    endcase
  endfunction

  // Phase that follows a timed phase
  function automatic phase_t following(input phase_t timed);
    case (timed)
      AZ_BYPASS: following = AZ_HOLD;
      AZ_HOLD:   following = RELEASE;
      RELEASE:   following = SETTLE;
      default:   following = SEARCH;
    endcase
  endfunction

  // Next phase, counters and trial code
  always_comb begin
    phase_next     = phase;
    count_next     = count;
    bit_index_next = bit_index;
    step_next      = step;
    trial_next     = trial;
    code_next      = code;
    valid_next     = valid;

    case (phase)
      IDLE: begin
        if (ready) begin
          phase_next = AZ_BYPASS;
          count_next = last_count(AZ_BYPASS);
        end
      end

      AZ_BYPASS, AZ_HOLD, RELEASE, SETTLE: begin
        if (count != 0) begin
          count_next = count - 1'b1;
        end else begin
          phase_next = following(phase);
          count_next = last_count(following(phase));
          if (phase == SETTLE) begin
            bit_index_next = 3'd5;
            step_next      = STEP_TRIAL;
            trial_next     = 6'b100000;
          end
        end
      end

      SEARCH: begin
        case (step)
          STEP_TRIAL: step_next = STEP_WAIT;
          STEP_WAIT:  step_next = STEP_STROBE;
          default: begin
            // Keep the trial bit only when the signal lies above the threshold
            if (!cmp) trial_next[bit_index] = 1'b0;

            if (bit_index == 3'd0) begin
              phase_next = DONE;
              code_next  = trial_next;
              valid_next = 1'b1;
              trial_next = 6'd0;
            end else begin
              bit_index_next             = bit_index - 1'b1;
              trial_next[bit_index - 1'b1] = 1'b1;
              step_next                  = STEP_TRIAL;
            end
          end
        endcase
      end

      default: ;
    endcase
  end

  // Register state and every analog control
  // All controls come straight from flops, so the analog blocks never see a decode glitch.
  always_ff @(posedge gclk or negedge run_n) begin
    if (!run_n) begin
      phase     <= IDLE;
      count     <= 5'd0;
      bit_index <= 3'd0;
      step      <= STEP_TRIAL;
      trial     <= 6'd0;
      code      <= 6'd0;
      valid     <= 1'b0;
      pd        <= 1'b1;
      rf_short  <= 1'b0;
      az1       <= 1'b0;
      az2       <= 1'b0;
      bypass    <= 1'b0;
      strobe    <= 1'b0;
      row       <= 8'd1;
      col       <= 8'd1;
    end else begin
      phase     <= phase_next;
      count     <= count_next;
      bit_index <= bit_index_next;
      step      <= step_next;
      trial     <= trial_next;
      code      <= code_next;
      valid     <= valid_next;
      pd        <= (phase_next == IDLE) || (phase_next == DONE);
      rf_short  <= (phase_next == AZ_BYPASS) || (phase_next == AZ_HOLD) || (phase_next == RELEASE);
      az1       <= (phase_next == AZ_BYPASS) || (phase_next == AZ_HOLD);
      az2       <= (phase_next == AZ_BYPASS) || (phase_next == AZ_HOLD)
                   || ((phase_next == RELEASE) && (count_next == 5'(RELEASE_CYCLES - 1)));
      bypass    <= (phase_next == AZ_BYPASS);
      strobe    <= (phase_next == SEARCH) && (step_next == STEP_STROBE);
      row       <= 8'd1 << trial_next[5:3];
      col       <= 8'd1 << trial_next[2:0];
    end
  end

endmodule
