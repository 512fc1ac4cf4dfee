// ============================================================================
// sauts_sequencer.sv  Modulator phases, chopping, DEM and conversion control
// ============================================================================

module sauts_sequencer
  import sauts_pkg::*;
(
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 start,
  input  logic                 bs_in,
  input  logic [TRIM_BITS-1:0] trim_in,
  input  logic                 test_in,

  output logic                 ph1,
  output logic                 ph1d,
  output logic                 ph2,
  output logic                 ph2d,
  output logic                 strobe,
  output logic                 phh,
  output logic                 phl,
  output logic [3:0]           usel,
  output logic                 run,
  output logic                 stp,
  output logic                 stn,
  output logic                 ffp,
  output logic                 ffn,
  output logic [TRIM_BITS-1:0] trim,
  output logic                 test,

  output logic                 clock_start,
  output logic                 steer_bit,
  output logic [7:0]           clock_index,
  output logic                 finished,
  output logic                 started
);

  typedef enum logic [1:0] {IDLE, RESET, CONVERT} state_t;

  state_t      state;
  logic [5:0]  tick;
  logic [8:0]  clocks;
  logic [6:0]  chop_count;
  logic        start_pending;
  logic        bs_taken;
  logic        decision;
  logic [TRIM_BITS-1:0] trim_taken;

  logic [5:0]  next_tick;
  logic        boundary;
  logic        accepted;

  assign next_tick = tick + 6'd1;
  assign boundary  = tick == TICKS - 1;
  assign accepted  = start && state == IDLE && !start_pending;

  // Free-running tick within the modulator clock. It leaves reset on the last
  // tick, so the first edge after reset is tick 0.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tick <= 6'(TICKS - 1);
    else        tick <= next_tick;

  // Comparator decision. One flip-flop takes bs_in on the edge that ends the
  // strobe: the comparator has decided within a few ns of the strobe's rise a
  // CLK cycle earlier, so this is a timed path, not an asynchronous crossing.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                        bs_taken <= 1'b0;
    else if (next_tick == STROBE_FALL) bs_taken <= bs_in;

  // Next state, taken only at the boundary of a modulator clock
  state_t     state_next;
  logic [8:0] clocks_next;
  logic [6:0] chop_next;
  logic       decision_next;
  logic       pending_next;

  always_comb begin
    state_next    = state;
    clocks_next   = clocks;
    chop_next     = chop_count;
    decision_next = decision;
    pending_next  = start_pending || accepted;
    finished      = 1'b0;

    if (boundary) begin
      chop_next     = chop_count + 7'd1;
      decision_next = bs_taken;
      case (state)
        IDLE:
          if (pending_next) begin
            state_next    = RESET;
            clocks_next   = '0;
            chop_next     = '0;
            decision_next = 1'b0;
            pending_next  = 1'b0;
          end
        RESET:
          if (clocks == RESET_CLOCKS - 1) begin
            state_next    = CONVERT;
            clocks_next   = '0;
            decision_next = 1'b0;
          end else
            clocks_next = clocks + 9'd1;
        CONVERT:
          if (clocks == CONV_CLOCKS - 1) begin
            state_next  = IDLE;
            clocks_next = '0;
            finished    = 1'b1;
          end else
            clocks_next = clocks + 9'd1;
        default:
          state_next = IDLE;
      endcase
    end
  end

  // The decimator loads TEMP and DONE on the boundary edge itself, so the pins
  // move on tick 0 like every other output.
  assign started = state == IDLE && state_next == RESET;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= IDLE;
      clocks        <= '0;
      chop_count    <= '0;
      start_pending <= 1'b0;
      decision      <= 1'b0;
    end else begin
      state         <= state_next;
      clocks        <= clocks_next;
      chop_count    <= chop_next;
      start_pending <= pending_next;
      decision      <= decision_next;
    end

  // Registered phases, so every output has one clean edge
  logic next_phh;
  logic converting;
  logic in_phase1;

  assign next_phh   = next_tick < PH2_RISE;
  assign converting = state_next == CONVERT;
  assign in_phase1  = next_tick >= PH1_RISE && next_tick < PH1_FALL;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ph1    <= 1'b0;
      ph1d   <= 1'b0;
      ph2    <= 1'b0;
      ph2d   <= 1'b0;
      strobe <= 1'b0;
      phh    <= 1'b1;
    end else begin
      ph1    <= in_phase1;
      ph1d   <= next_tick >= PH1_RISE && next_tick < PH1D_FALL;
      ph2    <= next_tick >= PH2_RISE && next_tick < PH2_FALL;
      ph2d   <= next_tick >= PH2_RISE && next_tick < PH2D_FALL;
      strobe <= next_tick >= STROBE_RISE && next_tick < STROBE_FALL;
      phh    <= next_phh;
    end
  end

  // Chopping, DEM and steering. Reset holds the first state of a conversion,
  // one unit on Q1 and three on Q2, so the dVBE loop is settled before START.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phl  <= 1'b0;
      usel <= 4'b0001;
      run  <= 1'b0;
      stp  <= 1'b0;
      stn  <= 1'b0;
      ffp  <= 1'b0;
      ffn  <= 1'b0;
    end else begin
      phl <= chop_next[6];
      for (int unit = 0; unit < 4; unit++)
        usel[unit] <= (chop_next[6:5] == unit[1:0]) ? next_phh : !next_phh;
      run <= converting;
      stp <= converting && !decision_next;
      stn <= converting && decision_next;
      ffp <= converting && !decision_next && in_phase1;
      ffn <= converting && decision_next && in_phase1;
    end
  end

  // Decimator handshake
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clock_start <= 1'b0;
      steer_bit   <= 1'b0;
      clock_index <= '0;
    end else begin
      clock_start <= boundary && converting;
      steer_bit   <= converting && decision_next;
      clock_index <= clocks_next[7:0];
    end
  end

  // Configuration registers. TRIM is taken in the cycle that accepts START and
  // reaches the ladder at the next boundary, with TEST, so the level shifters
  // only switch on an edge tick and no conversion sees the tap move.
  logic [TRIM_BITS-1:0] trim_next;

  assign trim_next = accepted ? trim_in : trim_taken;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_taken <= TRIM_BITS'(TRIM_NOMINAL);
      trim       <= TRIM_BITS'(TRIM_NOMINAL);
      test       <= 1'b0;
    end else begin
      trim_taken <= trim_next;
      if (started)
        trim <= trim_next;
      if (boundary)
        test <= test_in;
    end

endmodule
