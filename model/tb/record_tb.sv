// Held-sample record of the model
`timescale 1ns / 1ps

module record_tb;

  parameter ParamFile = "model.params";

  real pad0, pad1, pad2, pad3, vdd, vref, vcm, out;
  logic clk = 1'b0, rst_n, trim_load = 1'b0;
  logic [1:0] sel = 2'd0;
  logic [6:0] trim_in = 7'd64;
  logic cal_done, cal_clip;
  logic [6:0] trim_out;

  muxsampler_model #(.Params(ParamFile)) dut (.pad0, .pad1, .pad2, .pad3, .vdd, .vref, .vcm, .clk, .rst_n, .sel, .trim_load, .trim_in, .out, .cal_done, .cal_clip, .trim_out);

  integer points, signal_bin, settle_cycles, fd, cal_cycles;
  real amplitude, frequency, ripple, ripple_frequency, vdd_level, center, time_shift, first_sample;
  string record_file;
  logic calibrate;

  // Stimulus, stepped on the model's input grid
  always begin
    #(dut.StepNs);
    pad0 = center + amplitude * $sin(2.0 * dut.Pi * frequency * ($realtime + time_shift) * 1e-9);
    vdd = vdd_level + ripple * $sin(2.0 * dut.Pi * ripple_frequency * $realtime * 1e-9);
  end

  // Clock at 10 MHz
  always #50 clk = ~clk;

  // Trace the calibration, 3 ns before each rising edge
  integer trace = 0;
  string trace_file;
  always @(negedge clk) begin
    if (trace != 0 && rst_n === 1'b1 && cal_done !== 1'b1) begin
      #47 $fdisplay(trace, "%.1f %0d %0d %0d %.9e", $realtime, dut.trim, dut.swap, dut.cal_hold, out - vref);
    end
  end

  initial begin
    if (!$value$plusargs("points=%d", points)) points = 64;
    if (!$value$plusargs("bin=%d", signal_bin)) signal_bin = 31;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.3;
    if (!$value$plusargs("ripple=%f", ripple)) ripple = 0.0;
    if (!$value$plusargs("ripple_frequency=%f", ripple_frequency)) ripple_frequency = 1.09375e6;
    if (!$value$plusargs("settle=%d", settle_cycles)) settle_cycles = 12;
    if (!$value$plusargs("record=%s", record_file)) record_file = "held.txt";
    if (!$value$plusargs("vdd=%f", vdd_level)) vdd_level = 1.2;
    if (!$value$plusargs("time_shift=%f", time_shift)) time_shift = 0.0;
    if (!$value$plusargs("first_sample=%f", first_sample)) first_sample = 1247.0;
    calibrate = $test$plusargs("calibrate");
    if ($value$plusargs("trace=%s", trace_file)) trace = $fopen(trace_file, "w");
    frequency = 10e6 * signal_bin / points;
    center = 0.6;
    vref = 0.6;
    vcm = 0.3;
    pad0 = center;
    pad1 = 0.6;
    pad2 = 0.6;
    pad3 = 0.6;
    vdd = vdd_level;
    dut.vdd_nominal = vdd_level;
    trim_load = !calibrate;
    rst_n = 1'b0;

    // Release reset after a falling edge, as the transistor benches do
    #120 rst_n = 1'b1;

    // Wait for calibration, or for the stored code to load
    cal_cycles = 0;
    while (cal_done !== 1'b1) begin
      @(negedge clk);
      #1 cal_cycles++;
      if (cal_cycles > 200) $fatal(1, "record_tb: no cal_done in 200 cycles");
    end
    $display("cal_cycles = %0d", cal_cycles);
    $display("cal_clip = %0d", cal_clip);
    $display("trim_code = %0d", trim_out);

    // Take each sample 3 ns before the rising edge that ends its hold
    if (calibrate) begin
      repeat (settle_cycles) @(posedge clk);
      #97;
    end else begin
      if ($realtime > first_sample) $fatal(1, "record_tb: the stored code loaded after the first sample");
      #(first_sample - $realtime);
    end
    fd = $fopen(record_file, "w");
    for (int n = 0; n < points; n++) begin
      $fdisplay(fd, "%0d %.9e", n, out - vref);
      #100;
    end
    $fclose(fd);
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
