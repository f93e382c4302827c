`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real PERIOD = 454.5;
  localparam int  VOTES = 9;
  localparam int  CAL_EDGES = 2 + 8 * (VOTES + 1);
  localparam int  CONVERSIONS = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       samp_top, samp_bot, cal, eoc, cal_done;
  logic [9:0] code, dout;
  logic [7:0] trim;

  int failures = 0;
  int unknown_outputs = 0;

  // comparator model in trim steps and LSB; positive margin fires the DAC side first
  real offset_steps;
  real residual_lsb;
  real vin_lsb;
  real vin_held;
  real step_lsb = 0.25;

  sar_ctrl #(.VOTES(VOTES)) dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // the first four of the nine comparisons after each trim sample are wrong, so only a
  // true majority finds the expected code
  int since_sample = 0;

  always @(negedge clk) begin
    since_sample = samp_top ? 0 : since_sample + 1;
    if (!rst_n)
      cmp = 1'b0;
    else if (!cal_done)
      cmp = ((offset_steps - (real'(trim) - 127.5) + (cal ? 0.5 : 0.0)) > 0.0) ^ (since_sample >= 1 && since_sample <= 4);
    else
      cmp = (vin_held - real'(code) - residual_lsb) > 0.0;
  end

  // bottom-plate sampling keeps the input seen when samp_bot falls
  always @(negedge samp_bot) vin_held = vin_lsb;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic int expected_trim(real offset);
    int best;
    best = $ceil(offset + 128.0) - 1;
    if (best < 0) best = 0;
    if (best > 255) best = 255;
    return best;
  endfunction

  function automatic int expected_code(real vin, real residual);
    int best;
    best = $ceil(vin - residual) - 1;
    if (best < 0) best = 0;
    if (best > 1023) best = 1023;
    return best;
  endfunction

  task automatic count_unknowns(input string when);
    logic [32:0] outputs;
    outputs = {samp_top, samp_bot, code, trim, cal, dout, eoc, cal_done};
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) unknown_outputs++;
    if ($isunknown(outputs)) $display("unknown output bits %b %s", outputs, when);
  endtask

  task automatic start(input real offset);
    int edges;
    offset_steps = offset;
    rst_n = 1'b0;
    #(3 * PERIOD);
    count_unknowns("in reset");
    check(!samp_top && !samp_bot && !cal_done && !eoc, "switches closed or flags set in reset");
    @(negedge clk);
    rst_n = 1'b1;

    edges = 0;
    while (!cal_done && edges < 2 * CAL_EDGES) begin
      @(posedge clk);
      #1;
      edges++;
      check(!samp_bot || cal_done, "samp_bot high during calibration");
      check(code == 10'b10_0000_0000, "code away from mid-scale during calibration");
    end
    check(edges == CAL_EDGES, $sformatf("calibration took %0d edges", edges));
    check(trim == expected_trim(offset),
          $sformatf("offset %.2f steps: trim %0d, expected %0d", offset, trim, expected_trim(offset)));
    check(!cal, "half-step cell still on after calibration");
    residual_lsb = (offset - (real'(trim) - 127.5)) * step_lsb;
  endtask

  task automatic convert_levels(input int seed);
    real vin_now;
    void'($urandom(seed));

    repeat (CONVERSIONS) begin
      int cycles;
      vin_now = real'($urandom() % 102300) / 100.0;
      vin_lsb = vin_now;
      check(samp_top && samp_bot, "conversion does not start by sampling");
      @(posedge clk);
      #1;
      check(!samp_top && !samp_bot, "sampling longer than one cycle");

      // the input moves while the held charge is converted
      vin_lsb = 0.0;
      cycles = 1;
      while (!eoc && cycles < 20) begin
        @(posedge clk);
        #1;
        cycles++;
      end
      check(cycles == 11, $sformatf("conversion took %0d cycles", cycles));
      check(dout == expected_code(vin_now, residual_lsb),
            $sformatf("vin %.2f LSB: dout %0d, expected %0d", vin_now, dout, expected_code(vin_now, residual_lsb)));
    end
  endtask

  initial begin
    vin_lsb = 0.0;
    offset_steps = 0.0;

    // asynchronous reset must clear every output before any clock edge
    #5 rst_n = 1'b0;
    #1 count_unknowns("after reset assertion, before a clock edge");

    start(-63.7);
    convert_levels(1);
    start(17.5);
    convert_levels(2);
    start(-0.3);
    convert_levels(3);
    start(126.9);
    convert_levels(4);
    start(-140.2);
    convert_levels(5);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
