// ============================================================================
// sauts_logic.sv  Sequencer and decimator of the 1.2 V domain
// ============================================================================

module sauts_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [6:0]  trim_in,
  input  logic        test_in,
  input  logic        bs_in,

  output logic        ph1,
  output logic        ph1d,
  output logic        ph2,
  output logic        ph2d,
  output logic        strobe,
  output logic        phh,
  output logic        phl,
  output logic [3:0]  usel,
  output logic        run,
  output logic        stp,
  output logic        stn,
  output logic        ffp,
  output logic        ffn,
  output logic [6:0]  trim,
  output logic        test,

  output logic        ph1_n,
  output logic        ph1d_n,
  output logic        ph2_n,
  output logic        ph2d_n,
  output logic        strobe_n,
  output logic        phh_n,
  output logic        phl_n,
  output logic [3:0]  usel_n,
  output logic        run_n,
  output logic        stp_n,
  output logic        stn_n,
  output logic        ffp_n,
  output logic        ffn_n,
  output logic [6:0]  trim_n,
  output logic        test_n,

  output logic [15:0] temp,
  output logic        done,
  output logic        bs
);

  import sauts_pkg::*;

  logic       clock_start;
  logic [7:0] clock_index;
  logic       finished;
  logic       started;

  // Reset synchroniser. RST_N clears every flip-flop at once, and its release
  // reaches the logic just after a CLK edge, so none leaves reset near one.
  logic [RESET_STAGES-1:0] reset_stages;
  logic                    reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_stages <= '0;
    else        reset_stages <= {reset_stages[RESET_STAGES-2:0], 1'b1};

  assign reset_n = reset_stages[RESET_STAGES-1];

  sauts_sequencer sequencer (
    .clk, .rst_n(reset_n), .start, .bs_in, .trim_in, .test_in,
    .ph1, .ph1d, .ph2, .ph2d, .strobe, .phh, .phl, .usel,
    .run, .stp, .stn, .ffp, .ffn, .trim, .test,
    .clock_start, .steer_bit(bs), .clock_index, .finished, .started
  );

  sauts_decimator decimator (
    .clk, .rst_n(reset_n), .clock_start, .steer_bit(bs), .clock_index, .finished,
    .temp, .done, .start_accepted(started)
  );

  // Complements for the differential inputs of the level shifters
  assign {ph1_n, ph1d_n, ph2_n, ph2d_n, strobe_n, phh_n, phl_n, usel_n, run_n, stp_n, stn_n, ffp_n, ffn_n,
          trim_n, test_n} = ~{ph1, ph1d, ph2, ph2d, strobe, phh, phl, usel, run, stp, stn, ffp, ffn, trim, test};

endmodule
