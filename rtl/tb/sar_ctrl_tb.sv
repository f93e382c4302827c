`timescale 1ns / 1ps

// reference model, cycle by cycle, kept apart from the controller's own structure: it times
// every action by the edges since its slot began and votes over a window of the last cmp values
module sar_ctrl_model #(
  parameter int VOTES = 9,
  parameter int HOLD = 23
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic       cal_req,
  output logic       samp_top,
  output logic       samp_bot,
  output logic [9:0] code,
  output logic [7:0] trim,
  output logic       cal,
  output logic [9:0] dout,
  output logic       eoc,
  output logic       cal_done,
  output logic       cal_slot,
  output logic       busy
);

  typedef enum {STARTUP, CONVERSION, TRACKING, SEARCH} kind_t;

  localparam int SLOT = 11;
  localparam int BIT_EDGES = VOTES + 1;
  localparam int SEARCH_EDGES = 8 * SLOT;
  localparam int FIRST_SAMPLE = 2;

  kind_t            kind;
  int               age;
  logic [VOTES-1:0] recent;
  logic [7:0]       tested;
  logic [7:0]       untested;
  bit               upper_side;
  bit               upper_next;
  bit               last_request;
  bit               counting;
  bit               want_track;
  bit               want_search;
  int               high_edges;

  function automatic bit majority(logic [VOTES-1:0] bits);
    return $countones(bits) > VOTES / 2;
  endfunction

  // trim bit 8 - k is decided k bit periods after the first sampling edge
  task automatic search_step(input int first_sample);
    int since;
    int k;
    since = age - first_sample;
    if (since <= 0 || since > 8 * BIT_EDGES) return;
    k = since / BIT_EDGES;
    if (since % BIT_EDGES == 1) samp_top = 1'b0;
    if (since % BIT_EDGES == 0) begin
      trim[8 - k] = majority(recent);
      if (k < 8) begin
        trim[7 - k] = 1'b1;
        samp_top = 1'b1;
      end
    end
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      kind = STARTUP;
      age = 0;
      recent = '0;
      upper_next = 1'b1;
      last_request = 1'b0;
      counting = 1'b0;
      want_track = 1'b0;
      want_search = 1'b0;
      high_edges = 0;
      samp_top = 1'b0;
      samp_bot = 1'b0;
      code = 10'd512;
      trim = 8'd128;
      cal = 1'b1;
      dout = '0;
      eoc = 1'b0;
      cal_done = 1'b0;
      cal_slot = 1'b0;
      busy = 1'b1;
    end else begin
      bit open;
      eoc = 1'b0;
      cal_slot = 1'b0;
      age++;
      recent = {recent[VOTES-2:0], cmp};
      open = cal_done && (kind == CONVERSION || kind == TRACKING);

      // requests
      if (!cal_req) begin
        counting = 1'b0;
      end else if (!last_request) begin
        counting = open;
        high_edges = 1;
        if (open) want_track = 1'b1;
      end else if (counting) begin
        high_edges++;
        if (high_edges == HOLD) begin
          want_search = 1'b1;
          counting = 1'b0;
        end
      end
      last_request = cal_req;

      case (kind)
        STARTUP: begin
          if (age == FIRST_SAMPLE) samp_top = 1'b1;
          search_step(FIRST_SAMPLE);
          if (age == FIRST_SAMPLE + 8 * BIT_EDGES) begin
            cal = 1'b0;
            cal_done = 1'b1;
            busy = 1'b0;
            samp_top = 1'b1;
            samp_bot = 1'b1;
            kind = CONVERSION;
            age = 0;
          end
        end

        CONVERSION: begin
          if (age == 1) begin
            samp_top = 1'b0;
            samp_bot = 1'b0;
          end else if (age >= 2 && age <= 10) begin
            code[11 - age] = cmp;
            code[10 - age] = 1'b1;
          end else if (age == SLOT) begin
            dout = {code[9:1], cmp};
          end
        end

        TRACKING: begin
          if (age == 1) samp_top = 1'b0;
          if (age == BIT_EDGES) begin
            cal = 1'b0;
            if (!majority(recent)) trim = tested == 0 ? tested : tested - 1;
            upper_next = trim > untested ? 1'b1 : trim < untested ? 1'b0 : !upper_side;
          end
        end

        SEARCH: begin
          search_step(0);
          if (age == 8 * BIT_EDGES) cal = 1'b0;
          if (age % SLOT == 0 && age < SEARCH_EDGES) cal_slot = 1'b1;
        end
      endcase

      if (kind != STARTUP && age == (kind == SEARCH ? SEARCH_EDGES : SLOT)) begin
        eoc = kind == CONVERSION;
        cal_slot = kind != CONVERSION;
        code = 10'd512;
        age = 0;
        samp_top = 1'b1;
        if (want_search) begin
          kind = SEARCH;
          trim = 8'd128;
          cal = 1'b1;
          busy = 1'b1;
          samp_bot = 1'b0;
          want_search = 1'b0;
          want_track = 1'b0;
        end else if (want_track) begin
          kind = TRACKING;
          untested = trim;
          upper_side = upper_next;
          tested = upper_side && trim != 8'd255 ? trim + 1'b1 : trim;
          trim = tested;
          cal = 1'b1;
          busy = 1'b1;
          samp_bot = 1'b0;
          want_track = 1'b0;
        end else begin
          kind = CONVERSION;
          cal = 1'b0;
          busy = 1'b0;
          samp_bot = 1'b1;
        end
      end
    end
  end

endmodule


module sar_ctrl_tb;

  localparam real PERIOD = 454.5;
  localparam int  VOTES = 9;
  localparam int  HOLD = 23;
  localparam int  CAL_EDGES = 2 + 8 * (VOTES + 1);
  localparam int  SLOT = 11;
  localparam int  SEARCH_SLOTS = 8;
  localparam int  CONVERSIONS = 40;
  localparam int  REPORTED = 20;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp;
  logic       cal_req = 1'b0;
  logic       samp_top, samp_bot, cal, eoc, cal_done, cal_slot, busy;
  logic [9:0] code, dout;
  logic [7:0] trim;

  logic       model_samp_top, model_samp_bot, model_cal, model_eoc, model_cal_done;
  logic       model_cal_slot, model_busy;
  logic [9:0] model_code, model_dout;
  logic [7:0] model_trim;

  int failures = 0;
  int unknown_outputs = 0;
  int reported = 0;

  // comparator model in trim steps and LSB; positive margin fires the DAC side first
  real offset_steps;
  real vin_lsb;
  real vin_held;
  real residual_held;
  real step_lsb = 0.25;

  sar_ctrl #(.VOTES(VOTES), .HOLD(HOLD)) dut (.*);

  sar_ctrl_model #(.VOTES(VOTES), .HOLD(HOLD)) model (
    .clk, .rst_n, .cmp, .cal_req,
    .samp_top(model_samp_top), .samp_bot(model_samp_bot), .code(model_code),
    .trim(model_trim), .cal(model_cal), .dout(model_dout), .eoc(model_eoc),
    .cal_done(model_cal_done), .cal_slot(model_cal_slot), .busy(model_busy)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      reported++;
      if (reported <= REPORTED) $display("FAIL at %0t ns: %s", $time, what);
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

  // residual r = offset - (code - 127.5) steps; the code moves only when r leaves the
  // band of half a step on the side under test, and never past 0 or 255
  function automatic int expected_track(int code_now, real offset, bit upper);
    real residual;
    residual = offset - (real'(code_now) - 127.5);
    if (upper && code_now == 255) return residual < -0.5 ? 254 : 255;
    if (upper) return residual > 0.5 ? code_now + 1 : code_now;
    if (code_now == 0) return 0;
    return residual < -0.5 ? code_now - 1 : code_now;
  endfunction

  // the first four of the nine comparisons after each trim sample are wrong, so only a
  // true majority finds the expected code
  int since_sample = 0;

  always @(negedge clk) begin
    since_sample = samp_top ? 0 : since_sample + 1;
    if (!rst_n)
      cmp = 1'b0;
    else if (cal)
      cmp = ((offset_steps - (real'(trim) - 127.5) + 0.5) > 0.0) ^ (since_sample >= 1 && since_sample <= 4);
    else
      cmp = (vin_held - real'(code) - residual_held) > 0.0;
  end

  // bottom-plate sampling keeps the input seen when samp_bot falls; the input then moves
  int expected_dout = -1;
  always @(negedge samp_bot) begin
    vin_held = vin_lsb;
    residual_held = (offset_steps - (real'(trim) - 127.5)) * step_lsb;
    expected_dout = expected_code(vin_held, residual_held);
    vin_lsb = real'($urandom() % 102300) / 100.0 + 0.0037;
  end

  task automatic count_unknowns(input string when);
    logic [34:0] outputs;
    outputs = {samp_top, samp_bot, code, trim, cal, dout, eoc, cal_done, cal_slot, busy};
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) unknown_outputs++;
    if ($isunknown(outputs)) $display("unknown output bits %b %s", outputs, when);
  endtask

  // every output against the model after every edge
  always @(posedge clk) begin
    #1;
    if (rst_n) begin
      count_unknowns("after a clock edge");
      check({samp_top, samp_bot, code, trim, cal, dout, eoc, cal_done, cal_slot, busy}
            === {model_samp_top, model_samp_bot, model_code, model_trim, model_cal, model_dout,
                 model_eoc, model_cal_done, model_cal_slot, model_busy},
            $sformatf("outputs differ from the model: trim %0d/%0d code %0d/%0d cal %b/%b samp %b%b/%b%b eoc %b/%b slot %b/%b busy %b/%b",
                      trim, model_trim, code, model_code, cal, model_cal, samp_top, samp_bot,
                      model_samp_top, model_samp_bot, eoc, model_eoc, cal_slot, model_cal_slot,
                      busy, model_busy));
    end
  end

  // slot monitor: an eoc or a cal_slot every 11 edges, never both; each tracking slot tests
  // the side that last moved the code, or the other side after a hold, and lands on the
  // dead-band code; a search lands on a fresh code
  typedef enum {NONE, CONVERSION, TRACKING, SEARCH} slot_t;
  slot_t slot_kind = NONE;
  int    slot_age = 0;
  int    since_mark = 0;
  int    marks_slot = 0;
  int    conversions = 0;
  int    tracking_slots = 0;
  int    searches = 0;
  int    searches_due = 0;
  int    steps_up = 0;
  int    steps_down = 0;
  int    code_before = 0;
  int    code_after = 0;
  bit    side_upper = 1'b1;
  bit    done_before = 1'b0;

  task automatic open_slot();
    slot_age = 0;
    if (samp_bot) begin
      slot_kind = CONVERSION;
      check(samp_top && !busy && !cal && code == 10'd512, "conversion slot does not start by sampling");
    end else if (searches_due > 0) begin
      slot_kind = SEARCH;
      searches_due--;
      searches++;
      check(samp_top && busy && cal && trim == 8'd128, "search slot does not start at trim 128");
    end else begin
      slot_kind = TRACKING;
      tracking_slots++;
      code_after = expected_track(code_before, offset_steps, side_upper);
      check(samp_top && busy && cal && code == 10'd512, "tracking slot does not start by a trim sampling");
      check(trim == ((side_upper && code_before != 255) ? code_before + 1 : code_before),
            $sformatf("tracking slot tests trim %0d from %0d on the %s side", trim, code_before,
                      side_upper ? "upper" : "lower"));
    end
  endtask

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot_kind = NONE;
      since_mark = 0;
      done_before = 1'b0;
      side_upper = 1'b1;
    end else begin
      #1;
      if (cal_done && !done_before) begin
        code_before = trim;
        open_slot();
        since_mark = 0;
      end else if (cal_done) begin
        slot_age++;
        since_mark++;
        check(!(eoc && cal_slot), "eoc and cal_slot together");
        if (eoc || cal_slot) begin
          check(since_mark == SLOT, $sformatf("mark %0d edges after the last", since_mark));
          since_mark = 0;
          if (cal_slot) marks_slot++;
        end else begin
          check(since_mark < SLOT, "no mark at a slot boundary");
        end

        if (slot_kind == TRACKING && slot_age == SLOT - 1) begin
          check(!cal, "half-step cell on in the last cycle of a tracking slot");
          check(trim == code_after,
                $sformatf("offset %.2f steps: tracked trim %0d, expected %0d from %0d", offset_steps,
                          trim, code_after, code_before));
          if (trim > code_before) steps_up++;
          if (trim < code_before) steps_down++;
          side_upper = trim > code_before ? 1'b1 : trim < code_before ? 1'b0 : !side_upper;
          code_before = trim;
        end
        if (slot_kind == SEARCH && slot_age == SEARCH_SLOTS * (VOTES + 1)) begin
          check(!cal, "half-step cell on after the search");
          check(trim == expected_trim(offset_steps),
                $sformatf("offset %.2f steps: searched trim %0d, expected %0d", offset_steps, trim,
                          expected_trim(offset_steps)));
          code_before = trim;
        end

        if (slot_kind == CONVERSION && slot_age == SLOT) begin
          check(eoc, "conversion slot ends without eoc");
          check(dout == expected_dout,
                $sformatf("vin %.2f LSB: dout %0d, expected %0d", vin_held, dout, expected_dout));
          conversions++;
          open_slot();
        end else if (slot_kind == TRACKING && slot_age == SLOT) begin
          check(cal_slot, "tracking slot ends without cal_slot");
          open_slot();
        end else if (slot_kind == SEARCH && slot_age == SEARCH_SLOTS * SLOT) begin
          check(cal_slot, "search does not end with cal_slot");
          open_slot();
        end
      end
      done_before = cal_done;
    end
  end

  task automatic edges(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic wait_mark(input bit conversion);
    do edges(1); while (!(conversion ? eoc : cal_slot));
  endtask

  // cal_req changes at the falling edge, so the next rising edge is the first to see it
  task automatic request(input int width);
    @(negedge clk);
    cal_req = 1'b1;
    repeat (width) @(negedge clk);
    cal_req = 1'b0;
  endtask

  task automatic start(input real offset);
    int count;
    offset_steps = offset;
    rst_n = 1'b0;
    #(3 * PERIOD);
    count_unknowns("in reset");
    check(!samp_top && !samp_bot && !cal_done && !eoc && !cal_slot && busy,
          "switches closed or flags wrong in reset");
    @(negedge clk);
    rst_n = 1'b1;

    count = 0;
    while (!cal_done && count < 2 * CAL_EDGES) begin
      edges(1);
      count++;
      check(!samp_bot || cal_done, "samp_bot high during calibration");
      check(busy || cal_done, "busy low during calibration");
      check(code == 10'b10_0000_0000, "code away from mid-scale during calibration");
    end
    check(count == CAL_EDGES, $sformatf("calibration took %0d edges", count));
    check(trim == expected_trim(offset),
          $sformatf("offset %.2f steps: trim %0d, expected %0d", offset, trim, expected_trim(offset)));
    check(!cal && !busy, "half-step cell on or busy after calibration");
  endtask

  // cases: a failing case stays in and is listed at the end
  string case_name;
  int    case_failures;
  int    case_marks;
  int    case_tracks;
  int    case_searches;
  string missed = "";

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = failures;
    case_marks = marks_slot;
    case_tracks = tracking_slots;
    case_searches = searches;
  endtask

  task automatic end_case(input int tracks, input int searched);
    edges(1);
    check(tracking_slots - case_tracks == tracks,
          $sformatf("%s: %0d tracking slots, expected %0d", case_name, tracking_slots - case_tracks, tracks));
    check(searches - case_searches == searched,
          $sformatf("%s: %0d searches, expected %0d", case_name, searches - case_searches, searched));
    check(marks_slot - case_marks == tracks + SEARCH_SLOTS * searched,
          $sformatf("%s: %0d marked slots, expected %0d", case_name, marks_slot - case_marks,
                    tracks + SEARCH_SLOTS * searched));
    $display("case %s: %0d failures", case_name, failures - case_failures);
    if (failures != case_failures) missed = {missed, " ", case_name};
  endtask

  initial begin
    static real offsets[5] = '{-63.7, 17.5, -0.3, 126.9, -140.2};
    static real residuals[4] = '{0.45, -0.45, 0.55, -0.55};
    static int seed = 1;
    realtime boundary;
    vin_lsb = 0.0;
    offset_steps = 0.0;
    void'($urandom(seed));

    // asynchronous reset must clear every output before any clock edge
    #5 rst_n = 1'b0;
    #1 count_unknowns("after reset assertion, before a clock edge");

    begin_case("conversions_after_startup");
    foreach (offsets[i]) begin
      start(offsets[i]);
      repeat (CONVERSIONS) wait_mark(1'b1);
    end
    end_case(0, 0);

    // a request seen first at any edge of a conversion, the last being its end, takes the
    // next slot; one edge wide, then held until cal_slot as a handshake
    begin_case("request_at_every_cycle");
    start(-0.3);
    for (int width = 0; width < 2; width++) begin
      for (int position = 1; position <= SLOT; position++) begin
        wait_mark(1'b1);
        boundary = $realtime;
        if (position > 1) edges(position - 1);
        @(negedge clk) cal_req = 1'b1;
        if (width == 0) @(negedge clk) cal_req = 1'b0;
        wait_mark(1'b0);
        check($rtoi(($realtime - boundary) / PERIOD + 0.5) == 2 * SLOT,
              $sformatf("request seen at edge %0d of a conversion marked %.1f edges after its end",
                        position, ($realtime - boundary) / PERIOD));
        if (width == 1) @(negedge clk) cal_req = 1'b0;
        do edges(1); while (!eoc && !cal_slot);
        check(eoc, "the slot after a request does not convert");
      end
    end
    end_case(2 * SLOT, 0);

    // drift of 0.3 step a request up across the main carry 127 to 128 and back
    begin_case("drift_across_carry");
    start(-0.35);
    repeat (12) begin
      wait_mark(1'b1);
      offset_steps += 0.3;
      request(1);
      wait_mark(1'b0);
    end
    repeat (12) begin
      wait_mark(1'b1);
      offset_steps -= 0.3;
      request(1);
      wait_mark(1'b0);
    end
    end_case(24, 0);

    // an offset moving a step a request is followed at every request; the request after a
    // turn tests the old side and holds
    begin_case("drift_a_step_a_request");
    start(-0.3);
    begin
      int first;
      first = trim;
      repeat (8) begin
        wait_mark(1'b1);
        offset_steps += 1.0;
        request(1);
        wait_mark(1'b0);
      end
      edges(1);
      check(trim == first + 8, $sformatf("code %0d after eight steps from %0d", trim, first));
      repeat (8) begin
        wait_mark(1'b1);
        offset_steps -= 1.0;
        request(1);
        wait_mark(1'b0);
      end
      edges(1);
      check(trim == first + 1, $sformatf("code %0d after eight steps back from %0d, one request lost at the turn",
                                         trim, first + 8));
      wait_mark(1'b1);
      request(1);
      wait_mark(1'b0);
      edges(1);
      check(trim == first, $sformatf("code %0d one request later, expected %0d", trim, first));
    end
    end_case(17, 0);

    // inside the band on either edge the code holds; just outside it moves on its side only
    begin_case("dead_band");
    foreach (residuals[i]) begin
      start(residuals[i] - 0.25);
      offset_steps = (real'(trim) - 127.5) + residuals[i];
      repeat (4) begin
        wait_mark(1'b1);
        request(1);
        wait_mark(1'b0);
      end
    end
    end_case(16, 0);

    // a request during a tracking slot takes the slot after it; the third rises at the edge
    // that ends the second slot
    begin_case("back_to_back");
    start(1.2);
    wait_mark(1'b1);
    offset_steps += 0.9;
    request(1);
    edges(16);
    request(1);
    wait_mark(1'b0);
    edges(10);
    request(1);
    wait_mark(1'b0);
    wait_mark(1'b1);
    end_case(3, 0);

    // requests around reset and the start-up search are answered by that search
    begin_case("request_in_reset");
    fork
      begin
        #(PERIOD / 2) cal_req = 1'b1;
        #PERIOD cal_req = 1'b0;
      end
      start(3.1);
    join
    repeat (6) wait_mark(1'b1);
    cal_req = 1'b1;
    start(40.2);
    cal_req = 1'b0;
    repeat (6) wait_mark(1'b1);
    fork
      begin
        #(2 * PERIOD) cal_req = 1'b1;
      end
      start(-20.6);
    join
    repeat (4 * SLOT) @(negedge clk);
    cal_req = 1'b0;
    repeat (6) wait_mark(1'b1);
    end_case(0, 0);

    begin_case("request_in_startup_search");
    fork
      start(7.7);
      begin
        repeat (30) @(posedge clk);
        request(1);
        repeat (20) @(posedge clk);
        request(HOLD + 10);
      end
    join
    repeat (6) wait_mark(1'b1);
    end_case(0, 0);

    // held: one tracking slot, one padded search, then nothing until the request falls
    begin_case("request_stuck_high");
    start(-0.3);
    repeat (3) wait_mark(1'b1);
    offset_steps = 2.6;
    fork
      begin
        @(negedge clk) cal_req = 1'b1;
        repeat (HOLD) @(posedge clk);
        searches_due++;
        repeat (400) @(negedge clk);
        cal_req = 1'b0;
      end
    join
    repeat (3) wait_mark(1'b1);
    offset_steps = -4.9;
    fork
      begin
        @(negedge clk) cal_req = 1'b1;
        repeat (HOLD) @(posedge clk);
        searches_due++;
        repeat (10) @(negedge clk);
        cal_req = 1'b0;
      end
    join

    // requests that rise during the search it started are dropped
    wait_mark(1'b0);
    request(1);
    edges(5);
    request(HOLD + 7);
    repeat (12) wait_mark(1'b1);
    end_case(2, 2);

    // steps saturate at 0 and 255; at 255 the upper side tests the lower edge
    begin_case("code_at_limits");
    start(-140.2);
    repeat (4) begin
      wait_mark(1'b1);
      request(1);
      wait_mark(1'b0);
    end
    offset_steps = -126.9;
    repeat (2) begin
      wait_mark(1'b1);
      request(1);
      wait_mark(1'b0);
    end
    start(130.0);
    repeat (4) begin
      wait_mark(1'b1);
      request(1);
      wait_mark(1'b0);
    end
    offset_steps = 126.8;
    repeat (2) begin
      wait_mark(1'b1);
      request(1);
      wait_mark(1'b0);
    end
    wait_mark(1'b1);
    end_case(12, 0);

    $display("conversions checked = %0d", conversions);
    $display("tracking slots = %0d (steps up %0d, down %0d), searches on request = %0d",
             tracking_slots, steps_up, steps_down, searches);
    if (missed == "") missed = " none";
    $display("cases missed:%s", missed);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
