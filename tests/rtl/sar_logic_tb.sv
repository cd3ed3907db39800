// ==============================================================================
// sar_logic_tb.sv -- known-answer testbench of sar_logic
// ==============================================================================

`timescale 1ns/1ps

module sar_logic_tb;

  localparam real PERIOD     = 1.0e3 / 1.2;   // ns, 1.2 MHz
  localparam real CLK_TO_DEC = 5.0;           // ns, decision flip-flop
  localparam real TOLERANCE  = 0.01;          // ns, on measured widths
  localparam int  CODES      = 1024;
  localparam int  RELEASES   = 20;

  logic       CLK = 1'b0;
  logic       PD  = 1'b0;
  logic       DEC = 1'bx;
  wire        SMP, LAUNCH, DCLK, DONE;
  wire  [9:0] DAC, DATA;

  sar_logic dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // ----------------------------------------------------------------------------
  // Ideal comparator
  // ----------------------------------------------------------------------------
  // The input of code n is (n + 0.5)/1024 of VREF. The trial is compared at
  // LAUNCH and the result appears on DEC after each DCLK edge. DEC is made
  // unknown through cycles 0 and 1, where the DAC must not depend on it.

  int   code = 0;
  logic pending;

  always @(posedge LAUNCH) pending = (2 * code + 1 > 2 * DAC);
  always @(posedge DCLK)   DEC <= #(CLK_TO_DEC) pending;
  always @(posedge SMP)    DEC <= #(CLK_TO_DEC) 1'bx;

  // ----------------------------------------------------------------------------
  // Failure counters
  // ----------------------------------------------------------------------------

  int sweep_failures     = 0;
  int repeat_failures    = 0;
  int sequence_failures  = 0;
  int wake_failures      = 0;
  int known_checks       = 0;
  int unknown_outputs    = 0;
  int powerdown_failures = 0;
  int powerdown_toggles  = 0;
  int conversions        = 0;

  task automatic report(inout int counter, input string message);
    counter++;
    if (counter <= 10) $display("FAIL %0.3f ns: %s", $realtime, message);
  endtask

  // ----------------------------------------------------------------------------
  // Known outputs
  // ----------------------------------------------------------------------------
  // Checked shortly after every clock edge once PD has been asserted.

  logic armed = 1'b0;

  always @(CLK) if (armed) begin
    #(2 * CLK_TO_DEC);
    known_checks++;
    if ((^{SMP, LAUNCH, DCLK, DAC, DATA, DONE}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("FAIL %0.3f ns: unknown output SMP %b LAUNCH %b DCLK %b DAC %b DATA %b DONE %b",
                 $realtime, SMP, LAUNCH, DCLK, DAC, DATA, DONE);
    end
  end

  // ----------------------------------------------------------------------------
  // Power-down
  // ----------------------------------------------------------------------------
  // From 1 ns after PD rises until PD falls, the outputs must hold their reset
  // values and never toggle, with CLK running.

  logic quiet = 1'b0;

  always @(posedge PD) begin
    #1;
    quiet = 1'b1;
  end

  always @(negedge PD) quiet = 1'b0;

  always @(SMP, LAUNCH, DCLK, DAC, DATA, DONE)
    if (quiet && PD) begin
      powerdown_toggles++;
      report(powerdown_failures, "output toggled while PD is high");
    end

  // The pin gate must stop the clock ahead of every load
  int clock_toggles = 0;

  always @(dut.clk_pin)
    if (quiet && PD) begin
      clock_toggles++;
      report(powerdown_failures, "pin-gated clock toggled while PD is high");
    end

  always @(CLK) if (quiet && PD) begin
    if ({SMP, LAUNCH, DCLK, DAC, DATA, DONE} !== {1'b1, 1'b0, 1'b0, 10'b10_0000_0000, 10'd0, 1'b0})
      report(powerdown_failures, $sformatf("reset values wrong: SMP %b LAUNCH %b DCLK %b DAC %b DATA %b DONE %b",
                                           SMP, LAUNCH, DCLK, DAC, DATA, DONE));
  end

  // ----------------------------------------------------------------------------
  // Conversion sequence
  // ----------------------------------------------------------------------------
  // Between two DONE rises: twelve clock periods, ten LAUNCH pulses within the
  // low phases, ten DCLK pulses, SMP high for one period, DATA constant.

  real last_done_rise  = -1.0;
  real last_smp_rise   = -1.0;
  real last_data_load  = -1.0;
  real release_time    = -1.0;
  int  launch_pulses   = 0;
  int  dclk_pulses     = 0;
  logic after_release  = 1'b0;

  always @(posedge DONE) begin
    if (last_done_rise >= 0.0 && !after_release) begin
      if ($realtime - last_done_rise > 12 * PERIOD + TOLERANCE ||
          $realtime - last_done_rise < 12 * PERIOD - TOLERANCE)
        report(sequence_failures, $sformatf("DONE period %0.3f ns", $realtime - last_done_rise));
    end
    if (launch_pulses != 10) report(sequence_failures, $sformatf("%0d LAUNCH pulses in a conversion", launch_pulses));
    if (dclk_pulses != 10)   report(sequence_failures, $sformatf("%0d DCLK pulses in a conversion", dclk_pulses));
    launch_pulses  = 0;
    dclk_pulses    = 0;
    last_done_rise = $realtime;
    last_data_load = $realtime;
    after_release  = 1'b0;
    conversions++;
  end

  always @(negedge DONE) if (!PD) begin
    if ($realtime - last_done_rise > PERIOD + TOLERANCE || $realtime - last_done_rise < PERIOD - TOLERANCE)
      report(sequence_failures, $sformatf("DONE high for %0.3f ns", $realtime - last_done_rise));
  end

  always @(posedge LAUNCH) if (armed) begin
    launch_pulses++;
    if (CLK !== 1'b0) report(sequence_failures, "LAUNCH rose while CLK is high");
    if (SMP !== 1'b0) report(sequence_failures, "LAUNCH rose while SMP is high");
  end

  always @(negedge LAUNCH) if (!PD) begin
    if (CLK !== 1'b1) report(sequence_failures, "LAUNCH fell away from a rising clock edge");
  end

  always @(posedge DCLK) dclk_pulses++;

  always @(posedge SMP) last_smp_rise = $realtime;

  always @(negedge SMP) if (!after_release) begin
    if ($realtime - last_smp_rise > PERIOD + TOLERANCE || $realtime - last_smp_rise < PERIOD - TOLERANCE)
      report(sequence_failures, $sformatf("SMP high for %0.3f ns", $realtime - last_smp_rise));
  end

  // DATA may only change together with a DONE rise, or in power-down
  always @(DATA) if (armed && !PD) begin
    #1;
    if ($realtime - 1.0 > last_data_load + TOLERANCE || $realtime - 1.0 < last_data_load - TOLERANCE)
      report(sequence_failures, "DATA changed without DONE");
  end

  // A lost DONE must end the run instead of hanging it
  initial begin
    #((CODES + 4 * RELEASES + 80) * 12 * PERIOD);
    $display("FAIL %0.3f ns: watchdog, the test did not finish", $realtime);
    $display("failures = 1");
    $fatal(1, "sar_logic_tb timed out");
  end

  // ----------------------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------------------

  task automatic power_down(input real phase, input int periods);
    @(posedge CLK);
    #(phase);
    PD = 1'b1;
    repeat (periods) @(posedge CLK);
  endtask

  // Releases PD at a phase after a rising edge, with the input set to n
  task automatic release_at(input real phase, input int n);
    code = n;
    @(posedge CLK);
    #(phase);
    PD            = 1'b0;
    release_time  = $realtime;
    after_release = 1'b1;
    launch_pulses = 0;
    dclk_pulses   = 0;
  endtask

  // Waits for the next DONE and returns DATA and the time it rose. A DONE
  // that does not come within 15 periods counts as a failure.
  task automatic next_result(output logic [9:0] result, output real at);
    logic seen;
    seen = 1'b0;
    fork
      begin
        @(posedge DONE);
        seen = 1'b1;
      end
      #(15 * PERIOD);
    join_any
    disable fork;
    if (!seen) report(sequence_failures, "no DONE within 15 periods");
    #1;
    result = DATA;
    at     = $realtime - 1.0;
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------

  logic [9:0] result;
  real        done_at;
  int         n;
  real        phase;
  real        last_repeat;
  int         repeated [3] = '{0, 512, 1023};

  string vcd_file;

  initial begin
    // Reset from an unknown state
    repeat (3) @(posedge CLK);
    #(PERIOD / 8);
    PD    = 1'b1;
    #1;
    armed = 1'b1;
    repeat (4) @(posedge CLK);

    // Activity of one steady conversion for the power estimate, then stop
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      release_at(0.3 * PERIOD, 682);
      repeat (2) @(posedge DONE);
      @(negedge CLK);
      $dumpfile(vcd_file);
      $dumpvars(0, dut);
      repeat (12) @(negedge CLK);
      $finish;
    end

    // Every code, odd and even, as consecutive conversions
    release_at(0.3 * PERIOD, 0);
    for (int i = 0; i < CODES; i++) begin
      next_result(result, done_at);
      if (result !== 10'(n))
        report(sweep_failures, $sformatf("code %0d read as %0d (%b)", n, result, result));
      n = (i + 1) * 387 % CODES;
      code = n;
    end

    // The same code five times running, at both ends and mid-scale. DONE must
    // rise at every R0 although DATA does not change.
    foreach (repeated[j]) begin
      code = repeated[j];
      for (int i = 0; i < 5; i++) begin
        next_result(result, done_at);
        if (result !== 10'(repeated[j]))
          report(repeat_failures, $sformatf("repeat %0d of code %0d read as %0d", i, repeated[j], result));
        if (i > 0 && (done_at - last_repeat > 12 * PERIOD + TOLERANCE || done_at - last_repeat < 12 * PERIOD - TOLERANCE))
          report(repeat_failures, $sformatf("code %0d repeated: DONE %0.1f ns after the last", repeated[j], done_at - last_repeat));
        last_repeat = done_at;
      end
    end

    // Power-down at varied cycles and phases, release at varied phases
    for (int r = 0; r < RELEASES; r++) begin
      repeat (r % 12) @(posedge CLK);
      power_down((r * 7 % 16) * PERIOD / 16, 3 + r % 4);

      if (r < 16)       phase = r * PERIOD / 16;
      else if (r == 16) phase = 0.001;
      else if (r == 17) phase = PERIOD - 0.001;
      else if (r == 18) phase = PERIOD / 2 - 0.001;
      else              phase = PERIOD / 2 + 0.001;

      n = (r * 571 + 17) % CODES;
      if (DATA !== 10'd0) report(wake_failures, "DATA is not 0 in power-down");
      release_at(phase, n);

      next_result(result, done_at);
      if (result !== 10'(n))
        report(wake_failures, $sformatf("release %0d at %0.3f ns: first DONE carries %0d, input %0d", r, phase, result, n));
      if (done_at - release_time < 12.5 * PERIOD - TOLERANCE || done_at - release_time > 14.5 * PERIOD + TOLERANCE)
        report(wake_failures, $sformatf("release %0d: first DONE %0.1f ns after release", r, done_at - release_time));

      // One more conversion of a different input
      n = (n + 341) % CODES;
      code = n;
      next_result(result, done_at);
      if (result !== 10'(n))
        report(wake_failures, $sformatf("release %0d: second DONE carries %0d, input %0d", r, result, n));
    end

    // DATA must read 0 from release until the first DONE
    power_down(0.0, 3);
    release_at(0.25 * PERIOD, 100);
    repeat (12) begin
      @(negedge CLK);
      if (DATA !== 10'd0) report(wake_failures, "DATA is not 0 before the first DONE");
    end
    next_result(result, done_at);
    if (result !== 10'd100) report(wake_failures, "first DONE after the DATA check");

    // Summary
    $display("sweep: codes = %0d, failures = %0d", CODES, sweep_failures);
    $display("repeat: codes = %0d, failures = %0d", $size(repeated), repeat_failures);
    $display("sequence: conversions = %0d, failures = %0d", conversions, sequence_failures);
    $display("wake: releases = %0d, failures = %0d", RELEASES + 1, wake_failures);
    $display("known: checks = %0d, unknown_outputs = %0d", known_checks, unknown_outputs);
    $display("powerdown: output_toggles = %0d, clock_toggles = %0d, failures = %0d",
             powerdown_toggles, clock_toggles, powerdown_failures);
    $display("failures = %0d", sweep_failures + repeat_failures + sequence_failures + wake_failures
                               + unknown_outputs + powerdown_failures);
    if (sweep_failures + repeat_failures + sequence_failures + wake_failures + unknown_outputs + powerdown_failures != 0)
      $fatal(1, "sar_logic_tb failed");
    $finish;
  end

endmodule
