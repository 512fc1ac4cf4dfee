// ============================================================================
// tb_sequencer.sv  Phase groups, edge ticks, reset release, TRIM and TEMP
// ============================================================================

`timescale 1ns / 1ps

module tb_sequencer;
  import sauts_pkg::*;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic [TRIM_BITS-1:0] trim_in = TRIM_BITS'(TRIM_NOMINAL);
  logic        test_in = 1'b0;
  logic        bs_in = 1'b0;

  logic        ph1, ph1d, ph2, ph2d, strobe, phh, phl, run, stp, stn, ffp, ffn, test, done, bs;
  logic        ph1_n, ph1d_n, ph2_n, ph2d_n, strobe_n, phh_n, phl_n, run_n, stp_n, stn_n, ffp_n, ffn_n, test_n;
  logic [3:0]  usel_n;
  logic [TRIM_BITS-1:0] trim_n;
  logic [3:0]  usel;
  logic [TRIM_BITS-1:0] trim;
  logic [15:0] temp;

  int failures = 0;
  int unknown_outputs = 0;

  sauts_logic dut (.*);

  always #488.28125 clk = ~clk;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL %0t: %s", $time, what);
  endtask

  // ==========================================================================
  // Output groups
  // ==========================================================================

  wire [16+TRIM_BITS:0] shifted = {ph1, ph1d, ph2, ph2d, strobe, phh, phl, usel, run, stp, stn, ffp, ffn, trim, test};
  wire [17:0] pins    = {temp, done, bs};
  wire [34+TRIM_BITS:0] watched = {shifted, pins};

  localparam logic [16+TRIM_BITS:0] SHIFTED_RESET = {5'b00000, 1'b1, 1'b0, 4'b0001, 5'b00000, TRIM_BITS'(TRIM_NOMINAL), 1'b0};

  function automatic logic edge_tick(input int tick);
    return tick == PH1_RISE || tick == PH1_FALL || tick == PH1D_FALL || tick == PH2_RISE
        || tick == PH2_FALL || tick == PH2D_FALL || tick == STROBE_RISE || tick == STROBE_FALL;
  endfunction

  function automatic logic inside_phase(input int tick, input int first, input int last);
    return tick >= first && tick < last;
  endfunction

  // ==========================================================================
  // Edge monitor
  // ==========================================================================

  // The bench counts ticks itself from the first rise of phase 1 after reset
  realtime     edge_time = 0.0;
  realtime     release_time = -1.0;
  logic        armed = 1'b0;
  logic        coincident = 1'b0;
  logic        tick_known = 1'b0;
  logic        tick_missing = 1'b0;
  int          tick = 0;
  int          edges_after_release = 0;
  int          first_ticks = 0;
  logic        decision = 1'b0;
  logic        taken = 1'b0;
  logic        was_running = 1'b0;

  logic [34+TRIM_BITS:0] watched_before;
  logic [1:0]  group1_before = 2'b00;
  logic [1:0]  group2_before = 2'b00;
  logic        strobe_before = 1'b0;
  logic        phh_before = 1'b1;
  logic        ph1_fell_before = 1'b0;
  logic        ph2_fell_before = 1'b0;

  always @(negedge rst_n) begin
    armed = 1'b1;
    tick_known = 1'b0;
    tick_missing = 1'b0;
  end

  always @(posedge rst_n) begin
    release_time = $realtime;
    edges_after_release = 0;
    coincident = 1'b0;
  end

  logic [1:0] rose1, fell1, rose2, fell2;

  always @(posedge clk) begin
    edge_time = $realtime;
    #1;
    if (armed) begin
      if ((^watched) === 1'bx) begin
        unknown_outputs++;
        fail($sformatf("unknown output: %b", watched));
      end
      if ({ph1_n, ph1d_n, ph2_n, ph2d_n, strobe_n, phh_n, phl_n, usel_n, run_n, stp_n, stn_n, ffp_n, ffn_n, trim_n, test_n}
          !== ~shifted)
        fail("a level-shifter complement is not the inverse of its control");
      if (edge_time == release_time)
        coincident = 1'b1;
      else if (rst_n && edge_time > release_time)
        edges_after_release++;
    end

    rose1 = {ph1, ph1d} & ~group1_before;
    fell1 = group1_before & ~{ph1, ph1d};
    rose2 = {ph2, ph2d} & ~group2_before;
    fell2 = group2_before & ~{ph2, ph2d};

    if (armed && !rst_n) begin
      if (shifted !== SHIFTED_RESET)
        fail($sformatf("outputs left the safe state while RST_N is low: %b", shifted));
    end else if (armed) begin
      // Groups: rise together, delayed phase one cycle late, one clear cycle
      if ((ph1 || ph1d) && (ph2 || ph2d))
        fail("phase 1 and phase 2 groups overlap");
      if (rose1 == 2'b10 || rose1 == 2'b01)
        fail($sformatf("ph1 and ph1d did not rise together: %b to %b", group1_before, {ph1, ph1d}));
      if (rose2 == 2'b10 || rose2 == 2'b01)
        fail($sformatf("ph2 and ph2d did not rise together: %b to %b", group2_before, {ph2, ph2d}));
      if (fell1 == 2'b11 || fell1[0] && !ph1_fell_before || ph1_fell_before && ph1d)
        fail("ph1d did not fall one cycle after ph1");
      if (fell2 == 2'b11 || fell2[0] && !ph2_fell_before || ph2_fell_before && ph2d)
        fail("ph2d did not fall one cycle after ph2");
      if (rose1 != 2'b00 && group2_before != 2'b00)
        fail("phase 1 rose without a clear cycle after phase 2");
      if (rose2 != 2'b00 && group1_before != 2'b00)
        fail("phase 2 rose without a clear cycle after phase 1");

      // Strobe on the phase 2 falls, phh on the group rises
      if ((strobe && !strobe_before) != fell2[1])
        fail("strobe did not rise with the fall of ph2");
      if ((!strobe && strobe_before) != fell2[0])
        fail("strobe did not fall with the fall of ph2d");
      if (rose1 != 2'b00 && !phh || rose2 != 2'b00 && phh || phh != phh_before && rose1 == 2'b00 && rose2 == 2'b00)
        fail("phh did not switch with a group's rise");

      // Steering
      if (stp && stn)
        fail("both currents steered to integrator 1");
      if ((ffp || ffn) && !ph1)
        fail("feed-forward copy outside phase 1");
      if (!run && (stp || stn || ffp || ffn))
        fail("steering active while the integrators are reset");

      // First tick 0 after the synchroniser
      if (!tick_known && !tick_missing) begin
        if (rose1 != 2'b00) begin
          if (edges_after_release != RESET_STAGES + 1 && !(coincident && edges_after_release == RESET_STAGES))
            fail($sformatf("tick 0 on edge %0d after reset release%s", edges_after_release,
                           coincident ? ", released on an edge" : ""));
          tick_known = 1'b1;
          tick = 0;
          first_ticks++;
        end else if (shifted !== SHIFTED_RESET || pins !== '0) begin
          fail($sformatf("outputs moved before tick 0: %b %b", shifted, pins));
        end else if (edges_after_release > RESET_STAGES + 1) begin
          fail("no tick 0 after reset release");
          tick_missing = 1'b1;
        end
      end else if (tick_known) begin
        tick = (tick + 1) % TICKS;

        // The edge table, and nothing moves between the edge ticks
        if ({ph1, ph1d, ph2, ph2d, strobe, phh} !== {inside_phase(tick, PH1_RISE, PH1_FALL),
            inside_phase(tick, PH1_RISE, PH1D_FALL), inside_phase(tick, PH2_RISE, PH2_FALL),
            inside_phase(tick, PH2_RISE, PH2D_FALL), inside_phase(tick, STROBE_RISE, STROBE_FALL),
            inside_phase(tick, PH1_RISE, PH2_RISE)})
          fail($sformatf("tick %0d: ph1 ph1d ph2 ph2d strobe phh %b", tick, {ph1, ph1d, ph2, ph2d, strobe, phh}));
        if (watched !== watched_before && !edge_tick(tick))
          fail($sformatf("outputs moved on tick %0d: %h to %h", tick, watched_before, watched));

        // The decision at tick 63 steers the currents from tick 0
        if (tick == 0 && run && was_running && {stn, stp, bs} !== {taken, !taken, taken})
          fail($sformatf("steering %b %b and bs %b after a decision %b", stp, stn, bs, taken));
        if (tick == TICKS - 1) begin
          taken = decision;
          was_running = run;
        end
      end
    end

    watched_before = watched;
    ph1_fell_before = fell1[1];
    ph2_fell_before = fell2[1];
    group1_before = {ph1, ph1d};
    group2_before = {ph2, ph2d};
    strobe_before = strobe;
    phh_before = phh;
  end

  // ==========================================================================
  // DEM and chopping
  // ==========================================================================

  function automatic int single_unit(input logic [3:0] select, input logic high);
    int found = -1;
    for (int unit = 0; unit < 4; unit++)
      if (select[unit] == high) begin
        if (found >= 0) return -2;
        found = unit;
      end
    return found;
  endfunction

  int dem_before = -1;
  int dem_hold = 0;
  int phl_hold = 0;
  logic phl_before = 1'b0;
  int dem_checked = 0;
  int dem_now;

  always @(phh) begin
    #2;
    if (rst_n && single_unit(usel, phh) < 0)
      fail($sformatf("usel %b does not pick one unit with phh %b", usel, phh));
  end

  // Reset restarts the counters at an arbitrary point of a hold
  always @(negedge rst_n) begin
    dem_before = -1;
    dem_checked = 0;
    phl_before = 1'b0;
    phl_hold = 0;
  end

  always @(posedge phh) begin
    #4;
    if (rst_n) begin
      dem_now = single_unit(usel, 1'b1);
      if (dem_now == dem_before) dem_hold++;
      else begin
        if (dem_before >= 0 && dem_hold != DEM_CLOCKS && dem_checked > 0)
          fail($sformatf("DEM index held %0d clocks", dem_hold));
        if (dem_before >= 0) dem_checked++;
        dem_before = dem_now;
        dem_hold = 1;
      end
      if (phl == phl_before) phl_hold++;
      else begin
        if (phl_hold != PHL_CLOCKS && dem_checked > 2)
          fail($sformatf("phl held %0d clocks", phl_hold));
        phl_before = phl;
        phl_hold = 1;
      end
    end
  end

  // ==========================================================================
  // Conversion and decimation
  // ==========================================================================

  int          bits[$];
  logic [15:0] held;

  task automatic expect_reading(input int conversion);
    real sum = 0.0, total = 0.0, mu, celsius, code;
    int weight;
    for (int index = 0; index < bits.size(); index++) begin
      weight = index + 1 < 256 - index ? index + 1 : 256 - index;
      sum += weight * bits[index];
      total += weight;
    end
    mu = sum / total;
    celsius = (A_MILLI * mu + B_MILLI) / 1000.0;
    code = $signed(temp) / 128.0;
    if (bits.size() != 256)
      fail($sformatf("conversion %0d counted %0d bits", conversion, bits.size()));
    if (code - celsius > 0.01 || celsius - code > 0.01)
      fail($sformatf("conversion %0d: TEMP %f, expected %f", conversion, code, celsius));
    else
      $display("conversion %0d: mu %f TEMP %f expected %f", conversion, mu, code, celsius);
  endtask

  // Comparator: a fixed pseudo-random decision with a density near 0.45, a few
  // ns after the strobe rises. It inverts a few ns after the strobe falls, so a
  // decision taken on any other edge than tick 63 is wrong.
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge strobe) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    decision = (lfsr[7:0] < 8'd115);
    #3 bs_in = decision;
  end

  always @(negedge strobe)
    #3 bs_in = ~decision;

  // Steering bits as the decimator sees them
  always @(posedge phh) begin
    #3;
    if (run) bits.push_back(bs);
  end

  // ==========================================================================
  // Stimulus
  // ==========================================================================

  // Release offsets from a rising CLK edge: on it, just after, the falling
  // edge and just before the next rising edge
  localparam int RELEASES = 10;
  realtime release_offsets[RELEASES] = '{0.0, 0.001, 1.0, 10.0, 244.0, 488.281, 488.3, 732.0, 975.5, 976.561};

  logic [TRIM_BITS-1:0] trim_codes[3] = '{7'd109, 7'd19, 7'd71};
  int                   start_ticks[3] = '{20, 40, 63};

  initial begin
    // Reset state
    #10 rst_n = 1'b0;
    #90;
    if (shifted !== SHIFTED_RESET || pins !== '0)
      fail($sformatf("reset state is not safe: %b %b", shifted, pins));

    // Release on and near every CLK phase
    for (int release_index = 0; release_index < RELEASES; release_index++) begin
      @(posedge clk);
      #(release_offsets[release_index]) rst_n = 1'b1;
      repeat (3 * TICKS + 7) @(posedge clk);
      if (first_ticks != release_index + 1)
        fail($sformatf("release %0d ns after an edge gave no tick 0", release_offsets[release_index]));

      // Reset is asserted without a clock edge
      #(100.0 + 37.0 * release_index) rst_n = 1'b0;
      #1;
      if (shifted !== SHIFTED_RESET || pins !== '0)
        fail($sformatf("RST_N did not clear the outputs at once: %b %b", shifted, pins));
      repeat (5) @(posedge clk);
    end
    @(posedge clk);
    #300 rst_n = 1'b1;
    repeat (2 * TICKS) @(posedge clk);

    for (int conversion = 0; conversion < 3; conversion++) begin
      // START at a chosen tick, the last one included, then TRIM moves
      trim_in = trim_codes[conversion];
      do begin
        @(posedge clk);
        #5;
      end while (tick != start_ticks[conversion]);
      start = 1'b1;
      @(posedge clk);
      #5 start = 1'b0;
      trim_in = ~trim_codes[conversion];

      // DEM, phl and bs restart at the next boundary, and TRIM reaches the ladder
      while (tick != 0) begin
        @(posedge clk);
        #5;
      end
      if (single_unit(usel, 1'b1) != 0 || phl != 1'b0)
        fail($sformatf("DEM and phl did not restart: usel %b phl %b", usel, phl));
      if (bs !== 1'b0)
        fail("bs not cleared by START");
      if (trim !== trim_codes[conversion])
        fail($sformatf("conversion %0d uses trim %0d, TRIM was %0d at START", conversion, trim,
                       trim_codes[conversion]));
      if (done)
        fail("DONE still high after START");
      if (conversion > 0 && temp !== held)
        fail("TEMP changed when the next conversion started");
      dem_before = 0;
      dem_hold = 1;
      dem_checked = 1;
      phl_before = 1'b0;
      phl_hold = 1;
      bits.delete();

      // TEST reaches the switch at a boundary, and leaves it at one
      if (conversion == 1) begin
        repeat (100) @(posedge clk);
        #5 test_in = 1'b1;
        repeat (TICKS) @(posedge clk);
        #5;
        if (test !== 1'b1)
          fail("TEST did not reach the switch within a modulator clock");
        test_in = 1'b0;
        repeat (TICKS) @(posedge clk);
        #5;
        if (test !== 1'b0)
          fail("TEST did not leave the switch within a modulator clock");
      end

      // TEMP holds the last result and TRIM its code during the conversion
      while (!done) begin
        @(posedge clk);
        #1;
        if (conversion > 0 && !done && temp !== held)
          fail("TEMP changed during a conversion");
        if (trim !== trim_codes[conversion])
          fail("trim moved during a conversion");
      end
      expect_reading(conversion);
      held = temp;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sequence_failures = %0d", failures);
    $finish;
  end

  initial begin
    #80_000_000;
    fail("time-out");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sequence_failures = %0d", failures);
    $finish;
  end

endmodule
