// Control testbench
`timescale 1ns / 1ps

module control_tb;

  localparam real Period = 100.0;
  localparam real StepMv = 0.3;
  localparam real ResolveNs = 10.0;
  localparam real MemoryGain = 0.08;

  // Rising edges from the release to cal_done, two of them for the reset synchroniser
  localparam int CalibrationCycles = 31;
  localparam int LoadCycles = 4;

  // The clock stays unknown until the reset test has run
  logic       clk = 1'bx;
  logic       rst_n = 1'bx;
  logic [1:0] sel = 2'bxx;
  logic       trim_load = 1'bx;
  logic [6:0] trim_in = 7'bx;
  logic       cmp = 1'bx;
  logic [6:0] trim;
  logic       swap, cal, cal_hold, strobe_en, cal_done, cal_clip;
  logic [3:0] ch_en;
  logic [6:0] trim_out;

  int failures = 0;
  int unknown_outputs = 0;
  int runs = 0;

  real amp_offset_mv = 0.0;
  real cmp_offset_mv = 0.0;
  real trim_changed_at = 0.0;
  logic [6:0] last_hold_trim = 7'd64;
  int strobes = 0;

  control dut (.*);

  always #(Period / 2) clk = ~clk;

  // Model the comparator: unknown until it resolves, 10 ns after each strobe
  wire strobe = clk & cal_hold & strobe_en;
  always @(trim) trim_changed_at = $realtime;

  // Remember the code of the last hold before a track: the level-shift capacitor carries it
  always @(posedge clk) if (!cal_hold) last_hold_trim = trim;

  always @(posedge strobe) begin
    real settled_for, out_mv, decision_mv, strobe_at;
    strobes++;
    strobe_at = $realtime;
    settled_for = strobe_at - trim_changed_at;
    out_mv = amp_offset_mv + (real'(trim) - 64.0) * StepMv
             + MemoryGain * (real'(trim) - real'(last_hold_trim)) * StepMv;
    decision_mv = swap ? (-out_mv + cmp_offset_mv) : (out_mv + cmp_offset_mv);
    cmp = 1'bx;
    #(ResolveNs);
    if (settled_for < 40.0 || trim_changed_at > strobe_at) cmp = 1'bx;
    else cmp = (decision_mv > 0.0);
  end

  // Check every output is known
  task automatic check_known(input string where);
    logic [23:0] outputs;
    outputs = {trim, swap, cal, cal_hold, strobe_en, ch_en, cal_done, cal_clip, trim_out};
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("FAIL %s: unknown output %b", where, outputs);
    end
  endtask

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  // Reset and release on a falling edge, as a bench does
  task automatic reset_and_release();
    @(negedge clk);
    rst_n = 1'b0;
    cmp = 1'bx;
    #(Period * 2);
    check_known("in reset");
    if (cal !== 1'b1 || cal_done !== 1'b0 || ch_en !== 4'd0) fail("reset state");
    @(negedge clk);
    #1 rst_n = 1'b1;
  endtask

  // Run one calibration and judge its code
  task automatic calibrate(input real amp_mv, input real cmp_mv);
    int cycles;
    real ideal, residual_mv;
    amp_offset_mv = amp_mv;
    cmp_offset_mv = cmp_mv;
    reset_and_release();
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 80) begin
      @(posedge clk);
      #1 cycles++;
      if (ch_en !== 4'd0) fail("a channel is enabled during calibration");
    end
    runs++;
    if (cycles > CalibrationCycles) fail($sformatf("calibration took %0d cycles", cycles));
    @(negedge clk);
    #1 check_known("after calibration");
    if (cal !== 1'b0) fail("cal still high after calibration");
    ideal = 64.0 - amp_mv / StepMv;
    residual_mv = amp_mv + (real'(trim) - 64.0) * StepMv;
    if (!cal_clip && (residual_mv > StepMv + 1e-6 || residual_mv < -StepMv - 1e-6))
      fail($sformatf("offset %0.2f mV, comparator %0.1f mV: code %0d, residual %0.3f mV",
                     amp_mv, cmp_mv, trim, residual_mv));
    if (cal_clip && (ideal / 2.0 + cmp_mv / (2.0 * StepMv) > 2.0) && (ideal / 2.0 + cmp_mv / (2.0 * StepMv) < 62.0)
        && (ideal / 2.0 - cmp_mv / (2.0 * StepMv) > 2.0) && (ideal / 2.0 - cmp_mv / (2.0 * StepMv) < 62.0))
      fail($sformatf("cal_clip set inside the range at offset %0.2f mV", amp_mv));
  endtask

  initial begin
    static real comparator_offsets[5] = '{0.0, 4.0, -4.0, 16.0, -16.0};
    real amp_mv;

    // Check reset with every other input unknown
    #1 rst_n = 1'b0;
    #1 check_known("in reset, inputs unknown");
    if (cal !== 1'b1 || cal_done !== 1'b0 || ch_en !== 4'd0) fail("reset state, inputs unknown");

    // Define the inputs and start the clock
    sel = 2'd0;
    trim_load = 1'b0;
    trim_in = 7'd0;
    clk = 1'b0;

    // Check the first strobe
    reset_and_release();
    strobes = 0;
    repeat (5) @(posedge clk);
    #1 if (strobes != 0) fail("strobe before the first search");

    // Sweep the offset in tenths of a step
    foreach (comparator_offsets[k]) begin
      for (amp_mv = -20.0; amp_mv <= 20.0; amp_mv += 0.06) calibrate(amp_mv, comparator_offsets[k]);
    end
    $display("ran %0d calibrations", runs);

    // Step the channel register
    for (int channel = 0; channel < 4; channel++) begin
      @(posedge clk);
      #5 sel = channel[1:0];
      if (ch_en !== (4'b1 << ((channel + 3) % 4)) && channel != 0) fail("ch_en moved before the falling edge");
      @(negedge clk);
      #2 if (ch_en !== (4'b1 << channel)) fail($sformatf("ch_en %b for channel %0d", ch_en, channel));
    end

    // Restore a stored code
    trim_load = 1'b1;
    trim_in = 7'd85;
    strobes = 0;
    reset_and_release();
    repeat (LoadCycles) @(posedge clk);
    #1 if (cal_done !== 1'b1 || trim !== 7'd85)
      fail($sformatf("trim_load did not restore the code in %0d cycles", LoadCycles));
    @(negedge clk);
    #1 if (cal !== 1'b0 || strobes != 0) fail("trim_load ran a search");
    check_known("after trim_load");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
