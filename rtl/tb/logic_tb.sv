// Logic testbench around the channel model
`timescale 1ns / 1ps

module logic_tb;

  parameter ParamFile = "model.params";

  localparam real Period = 100.0;

  // Falling edges from the release to cal_done, two of them for the reset synchroniser
  localparam int CalibrationCycles = 30;
  localparam int LoadCycles = 3;

  real pad0, pad1, pad2, pad3, vdd, vref, vcm, out;
  logic       clk;
  logic       rst_n;
  logic [1:0] sel;
  logic       trim_load;
  logic [6:0] trim_in;
  logic       cal_done, cal_clip;
  logic [6:0] trim_out;

  muxsampler_model #(.Params(ParamFile)) dut (
      .pad0, .pad1, .pad2, .pad3, .vdd, .vref, .vcm, .clk, .rst_n, .sel, .trim_load, .trim_in,
      .out, .cal_done, .cal_clip, .trim_out
  );

  int failures = 0;
  int unknown_outputs = 0;
  int calibrations = 0;
  int clipped = 0;
  int strobes = 0;
  real worst_residual = 0.0;
  logic run_clock = 1'b0;

  always @(posedge clk) if (dut.cal_hold && dut.strobe_en) strobes++;

  // Start the clock with a rising edge once the reset test has set it
  always begin
    wait (run_clock);
    #(Period / 2) clk = ~clk;
  end

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s", message);
  endtask

  // Count unknown bits on the outputs of the logic and of the channel
  task automatic count_unknown(input string where);
    logic [24:0] outputs;
    int count;
    outputs = {dut.trim, dut.swap, dut.cal, dut.cal_hold, dut.strobe_en, dut.ch_en, cal_done, cal_clip, trim_out};
    count = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    if (out != out) count++;
    if (count > 0) begin
      unknown_outputs += count;
      $display("FAIL %s: %0d unknown outputs %b, out %f", where, count, outputs, out);
    end
  endtask

  // Mean step of the 6-bit search, from the model's trim bits
  function automatic real search_step();
    real sum;
    sum = 0.0;
    for (int b = 1; b < 7; b++) sum += dut.trim_bit[b];
    return sum / 63.0;
  endfunction

  // Half a step at a final code: the larger offset change to a neighbouring 7-bit code
  function automatic real half_step_at(input int code);
    real below, above;
    below = (code > 0) ? $abs(dut.held_offset(code) - dut.held_offset(code - 1)) : 0.0;
    above = (code < 127) ? $abs(dut.held_offset(code + 1) - dut.held_offset(code)) : 0.0;
    return (below > above) ? below : above;
  endfunction

  // Code whose held offset is nearest zero: the model's balance
  function automatic int balance_code();
    int best;
    best = 0;
    for (int code = 1; code < 128; code++)
      if ($abs(dut.held_offset(code)) < $abs(dut.held_offset(best))) best = code;
    return best;
  endfunction

  // Reset, and release between a rising and a falling edge as the transistor benches do
  task automatic reset_and_release();
    @(negedge clk);
    rst_n = 1'b0;
    #(Period * 2);
    if (dut.cal !== 1'b1 || cal_done !== 1'b0 || dut.ch_en !== 4'd0) fail("reset state");
    @(posedge clk);
    #(Period * 0.3) rst_n = 1'b1;
  endtask

  // Calibrate at a raw amplifier and comparator offset, and judge the code
  task automatic calibrate(input real amp_offset, input real cmp_offset);
    int cycles, balance;
    real residual, half_step;
    dut.amp_offset_extra = amp_offset;
    dut.cmp_offset = cmp_offset;
    trim_load = 1'b0;
    reset_and_release();
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 80) begin
      @(negedge clk);
      #1 cycles++;
      if (dut.ch_en !== 4'd0) fail("a channel is enabled during calibration");
    end
    calibrations++;
    if (cycles > CalibrationCycles) fail($sformatf("calibration took %0d cycles", cycles));
    @(negedge clk);
    #1 if (dut.cal !== 1'b0) fail("cal still high after calibration");

    residual = dut.held_offset(trim_out);
    half_step = half_step_at(trim_out);
    balance = balance_code();
    if (cal_clip) begin
      clipped++;
    end else begin
      if ($abs(residual) > $abs(worst_residual)) worst_residual = residual;
      if ($abs(residual) > half_step)
        fail($sformatf("offset %0.2f mV, comparator %0.1f mV: residual %0.4f mV beyond half a step of %0.4f mV",
                       amp_offset * 1e3, cmp_offset * 1e3, residual * 1e3, half_step * 1e3));
      if (trim_out > balance + 1 || trim_out + 1 < balance)
        fail($sformatf("offset %0.2f mV, comparator %0.1f mV: code %0d against the balance %0d",
                       amp_offset * 1e3, cmp_offset * 1e3, trim_out, balance));
    end
  endtask

  // Release rst_n near a falling edge and follow the logic to cal_done
  task automatic release_near_fall(input real offset, input logic load);
    int cycles;
    trim_load = load;
    trim_in = 7'd85;
    strobes = 0;
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    @(posedge clk);
    #(Period / 2 + offset) rst_n = 1'b1;

    // Wait for cal_done, checking every output at each falling edge
    cycles = 0;
    while (cal_done !== 1'b1 && cycles < 80) begin
      @(negedge clk);
      #1 cycles++;
      count_unknown($sformatf("release at %0.2f ns, trim_load %b", offset, load));
    end
    if (cal_done !== 1'b1) begin
      fail($sformatf("release at %0.2f ns, trim_load %b: no cal_done", offset, load));
      return;
    end
    if (dut.logic_core.mode !== 2'd3)
      fail($sformatf("release at %0.2f ns, trim_load %b: cal_done outside Run", offset, load));

    // Check the code and the run a few cycles on
    repeat (3) @(negedge clk);
    #1 count_unknown($sformatf("release at %0.2f ns, trim_load %b, running", offset, load));
    if (cal_done !== 1'b1 || dut.logic_core.mode !== 2'd3 || dut.cal !== 1'b0)
      fail($sformatf("release at %0.2f ns, trim_load %b: left Run", offset, load));
    if (load && (trim_out !== 7'd85 || strobes != 0))
      fail($sformatf("release at %0.2f ns: code %0d and %0d strobes for the stored 85", offset, trim_out, strobes));
    if (!load && strobes == 0)
      fail($sformatf("release at %0.2f ns: no search", offset));
  endtask

  initial begin
    static real comparator_offsets[5] = '{0.0, 4e-3, -4e-3, 16e-3, -16e-3};
    real nominal_cmp_offset, step, span, offset;
    logic tenths;
    tenths = $test$plusargs("tenths");

    // Reset test: every logic input unknown, then rst_n low alone
    clk = 1'bx;
    rst_n = 1'bx;
    sel = 2'bxx;
    trim_load = 1'bx;
    trim_in = 7'bx;
    vdd = 1.2;
    vref = 0.6;
    vcm = 0.3;
    pad0 = 0.6;
    pad1 = 0.6;
    pad2 = 0.6;
    pad3 = 0.6;
    #(Period);
    rst_n = 1'b0;
    #1 count_unknown("in reset, inputs unknown");

    // Define the other inputs with rst_n still low
    clk = 1'b0;
    sel = 2'd0;
    trim_load = 1'b0;
    trim_in = 7'd64;
    #(Period);
    count_unknown("in reset, clock stopped");
    run_clock = 1'b1;
    repeat (4) @(negedge clk);
    #1 count_unknown("in reset, clock running");
    if (strobes != 0) fail("comparator strobed in reset");
    #(Period * 0.3) rst_n = 1'b1;
    repeat (5) @(negedge clk);
    #1 if (strobes != 0) fail("comparator strobed before the first search");
    count_unknown("after reset");
    $display("logic_tb: reset test done, %0d unknown outputs", unknown_outputs);

    // Release rst_n from 1.5 ns before to 1.5 ns after a falling edge
    nominal_cmp_offset = dut.cmp_offset;
    for (int load = 0; load < 2; load++) begin
      for (int step_index = -6; step_index <= 6; step_index++) release_near_fall(0.25 * step_index, load[0]);
    end
    $display("logic_tb: releases near the falling edge done, %0d failures, %0d unknown outputs",
             failures, unknown_outputs);
    trim_load = 1'b0;

    // Calibrate over the raw offset range, at five comparator offsets
    step = search_step();
    span = 25e-3;
    foreach (comparator_offsets[k]) begin
      offset = -span;
      while (offset <= span + 1e-9) begin
        calibrate(offset - dut.v_os, nominal_cmp_offset + comparator_offsets[k]);
        offset += tenths ? step / 10.0 : step;
      end
      $display("logic_tb: comparator offset %0.1f mV done, %0d calibrations, %0d failures",
               comparator_offsets[k] * 1e3, calibrations, failures);
    end
    $display("logic_tb: %0d calibrations, %0d clipped, worst residual %0.3f mV, search step %0.3f mV",
             calibrations, clipped, worst_residual * 1e3, step * 1e3);

    // Clip at both ends of the range
    calibrate(40e-3 - dut.v_os, nominal_cmp_offset);
    if (cal_clip !== 1'b1) fail("no cal_clip at +40 mV");
    calibrate(-40e-3 - dut.v_os, nominal_cmp_offset);
    if (cal_clip !== 1'b1) fail("no cal_clip at -40 mV");
    calibrate(0.0, nominal_cmp_offset);
    if (cal_clip !== 1'b0) fail("cal_clip at the nominal offset");

    // Step the channel register and check the decoder and the held pad
    pad0 = 0.3;
    pad1 = 0.45;
    pad2 = 0.75;
    pad3 = 0.9;
    for (int channel = 0; channel < 4; channel++) begin
      real expected;
      @(negedge clk);
      #0.3 sel = channel[1:0];
      @(posedge clk);
      #1 if (channel != 0 && dut.ch_en !== (4'b1 << (channel - 1)))
        fail($sformatf("ch_en %b moved before the falling edge", dut.ch_en));
      @(negedge clk);
      #1 if (dut.ch_en !== (4'b1 << channel)) fail($sformatf("ch_en %b for channel %0d", dut.ch_en, channel));
      repeat (2) @(posedge clk);
      #(Period - 3.0);
      case (channel)
        0: expected = pad0;
        1: expected = pad1;
        2: expected = pad2;
        default: expected = pad3;
      endcase
      if ($abs(out - expected) > 3e-3)
        fail($sformatf("channel %0d held %0.4f V for %0.4f V", channel, out, expected));
    end

    // Restore a stored code without a search
    trim_load = 1'b1;
    trim_in = 7'd85;
    strobes = 0;
    reset_and_release();
    repeat (LoadCycles) @(negedge clk);
    #1 if (cal_done !== 1'b1 || trim_out !== 7'd85)
      fail($sformatf("trim_load did not restore the code in %0d cycles", LoadCycles));
    repeat (40) @(negedge clk);
    if (dut.cal !== 1'b0 || strobes != 0) fail("trim_load ran a search");
    count_unknown("after trim_load");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
