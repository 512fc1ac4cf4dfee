// ============================================================================
// sauts_pkg.sv  Conversion constants shared by logic, benches and model
// ============================================================================

package sauts_pkg;

  // Modulator timing in CLK cycles
  localparam int unsigned TICKS        = 64;
  localparam int unsigned RESET_CLOCKS = 2;
  localparam int unsigned CONV_CLOCKS  = 256;
  localparam int unsigned HALF_CLOCKS  = CONV_CLOCKS / 2;

  // Flip-flops that release RST_N; tick 0 is the third CLK edge after it rises
  localparam int unsigned RESET_STAGES = 2;

  // Phase edges within one modulator clock, six edge times. The phases of a
  // group rise together, and one CLK cycle with both groups low separates the
  // fall of a delayed phase from the rise of the other group.
  localparam int unsigned PH1_RISE    = 0;
  localparam int unsigned PH1_FALL    = 30;
  localparam int unsigned PH1D_FALL   = 31;
  localparam int unsigned PH2_RISE    = 32;
  localparam int unsigned PH2_FALL    = 62;
  localparam int unsigned PH2D_FALL   = 63;
  localparam int unsigned STROBE_RISE = 62;
  localparam int unsigned STROBE_FALL = 63;

  // One-point trim: the ladder's tap in segments above VBE
  localparam int unsigned TRIM_BITS    = 7;
  localparam int unsigned TRIM_NOMINAL = 64;

  // Chopping and DEM periods in modulator clocks
  localparam int unsigned PHL_CLOCKS = 64;
  localparam int unsigned DEM_CLOCKS = 32;

  // Reading T = A * mu + B, in millikelvin per unit of mu and millidegrees.
  // Least-squares line through the DC ratio at tt, trim code 64, -40 to 125 C,
  // as printed by python3 -m sauts.scale.
  localparam longint A_MILLI = 771268;
  localparam longint B_MILLI = -276886;

  // Fixed point of the decimator
  localparam int unsigned FRACTION    = 16;
  localparam longint      TEMP_LSB    = 128;   // steps per degree
  localparam longint      WEIGHT_SUM  = 16512; // sum of min(n+1, 256-n)
  localparam longint      STEP        = (A_MILLI * TEMP_LSB * (64'sd1 << FRACTION) + WEIGHT_SUM * 500) / (WEIGHT_SUM * 1000);
  localparam longint      START_VALUE = B_MILLI * TEMP_LSB * (64'sd1 << FRACTION) / 1000;
  localparam int unsigned ACC_WIDTH   = 40;
  localparam int unsigned COUNT_WIDTH = 32;

endpackage
