// Self-checking bench of offset_search against a reference model of the search, TCK at 5 MHz

`timescale 1ns / 1ps

module offset_search_tb;

  localparam int LSB_NA = 500;
  localparam int LAST_EDGE = 13;
  localparam int HOLD_PERIODS = 3;
  localparam int MAX_PERIODS = 40;
  localparam int MAX_MESSAGES = 20;
  localparam int RANDOM_SEARCHES = 400;
  localparam int NEVER = -1;

  logic tck = 1'b0;
  logic rst_n = 1'b1;
  logic test_en = 1'b0;
  logic comp = 1'b0;
  logic [5:0] dac;
  logic sdo;
  logic done;

  int seed = 1;
  int errors = 0;
  int cases = 0;
  int offset_na = 0;
  bit garbage_on_comp = 1'b0;
  string scenario = "";

  offset_search dut (
      .tck(tck),
      .rst_n(rst_n),
      .test_en(test_en),
      .comp(comp),
      .dac(dac),
      .sdo(sdo),
      .done(done)
  );

  // latch: COMP high when the trial code overshoots the offset
  function automatic logic overshoots(int offset, logic [5:0] code);
    return offset + LSB_NA * (int'(code) - 32) > 0;
  endfunction

  always @(negedge tck) comp <= #2 overshoots(offset_na, dac);

  // Garbage on COMP while TCK is high, and a short pulse while it is low that returns to the decision
  // before the rising edge. Neither may reach the search.
  always @(posedge tck)
    if (garbage_on_comp) begin
      #1 comp = random_range(0, 1);
      #50 comp = random_range(0, 1);
    end

  always @(negedge tck)
    if (garbage_on_comp) begin : pulse
      logic decision;
      #30 decision = comp;
      comp = !decision;
      #5 comp = decision;
    end

  // Reference model. It steps the trial code by halving weights rather than by setting bits, so that it
  // shares no structure with the RTL.
  int model_code;
  int model_weight;
  int model_edges;
  logic model_sdo;
  logic model_done;

  always @(posedge tck or negedge rst_n)
    if (!rst_n) begin
      model_code = 0;
      model_weight = 0;
      model_edges = 0;
      model_sdo = 1'b0;
      model_done = 1'b0;
    end else if (test_en === 1'b1 && model_edges < LAST_EDGE) begin
      model_edges++;
      if (model_edges == 1) begin
        model_code = 32;
        model_weight = 32;
      end else if (model_edges <= 7) begin
        // drop the weight just tried on an overshoot, then try half of it on top
        if (comp) model_code -= model_weight;
        model_weight /= 2;
        model_code += model_weight;
      end else begin
        model_sdo  = ((model_code - 32) >>> (LAST_EDGE - model_edges)) & 1;
        model_done = model_edges == LAST_EDGE;
      end
    end

  // largest signed code whose trial leaves the latch low, by a plain scan
  function automatic int expected_code(int offset);
    int best = -32;
    for (int code = -32; code <= 31; code++) if (!overshoots(offset, 6'(code + 32))) best = code;
    return best;
  endfunction

  task automatic fail(string what);
    errors++;
    if (errors <= MAX_MESSAGES)
      $display("ERROR at %t, %s, offset %0d nA: %s", $realtime, scenario, offset_na, what);
  endtask

  task automatic check_model(string when);
    if (dac !== 6'(model_code) || sdo !== model_sdo || done !== model_done)
      fail($sformatf("%s: dac=%b sdo=%b done=%b, model dac=%b sdo=%b done=%b", when, dac, sdo, done,
                     6'(model_code), model_sdo, model_done));
  endtask

  // Tester actions inside the search, each as a period number and nanoseconds after its rising edge.
  // They stay clear of both edges (0 and 100 ns) and of the period's end (200 ns).
  int drop_period, drop_ns, rise_period, rise_ns, reset_period, reset_ns, reset_offset;

  function automatic int random_range(int low, int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic int clear_time();
    int ns = random_range(5, 190);
    return (ns >= 96 && ns <= 104) ? ns + 10 : ns;
  endfunction

  // the tester's count of enabled edges since reset, and the bits it has read
  int edges;
  logic [5:0] shifted;

  // runs the scheduled actions of a period from one time in it to another
  task automatic act(int period, int from_ns, int to_ns);
    if (period != drop_period && period != rise_period && period != reset_period) begin
      #(to_ns - from_ns);
      return;
    end
    for (int ns = from_ns; ns < to_ns; ns++) begin
      if (period == drop_period && ns == drop_ns) test_en = 1'b0;
      if (period == rise_period && ns == rise_ns) test_en = 1'b1;
      if (period == reset_period && ns == reset_ns) begin
        rst_n = 1'b0;
        offset_na = reset_offset;
        edges = 0;
        shifted = 'x;
      end
      if (period == reset_period && ns == reset_ns + 1) begin
        check_model("just after reset");
        if (dac !== 6'd0 || sdo !== 1'b0 || done !== 1'b0)
          fail($sformatf("reset in the search left dac=%b sdo=%b done=%b", dac, sdo, done));
      end
      if (period == reset_period && ns == reset_ns + 3) rst_n = 1'b1;
      #1;
    end
  endtask

  // The tester's entry: TEST_EN up with RST_N low and TCK low, COMP still holding a decision from before.
  task automatic enter(logic stale, logic test_en_at_start);
    test_en = 1'b0;
    #10 rst_n = 1'b0;
    edges = 0;
    shifted = 'x;
    #1 check_model("in reset");
    if (dac !== 6'd0 || sdo !== 1'b0 || done !== 1'b0)
      fail($sformatf("reset state dac=%b sdo=%b done=%b", dac, sdo, done));
    #9 test_en = test_en_at_start;
    #10 rst_n = 1'b1;
    #10 comp = stale;
    #60;
  endtask

  // One search as the tester runs it, with the actions scheduled above. A reset inside the search starts
  // a new one at reset_offset, which is the one then checked.
  task automatic search(int offset, logic stale, logic garbage, logic test_en_at_start);
    int want;
    int error_na;
    int periods_done = 0;
    logic enabled_edge;
    logic [5:0] held_dac;
    logic held_sdo, held_done;

    cases++;
    offset_na = offset;
    garbage_on_comp = 1'b0;
    enter(stale, test_en_at_start);
    garbage_on_comp = garbage;

    for (int period = 1; period <= MAX_PERIODS && periods_done < HOLD_PERIODS; period++) begin
      held_dac = dac;
      held_sdo = sdo;
      held_done = done;

      tck = 1'b1;
      enabled_edge = test_en === 1'b1;
      if (enabled_edge) edges++;
      act(period, 0, 100);
      tck = 1'b0;
      act(period, 100, 101);

      // the tester samples just after the falling edge
      check_model($sformatf("falling edge of period %0d", period));
      if (!enabled_edge && period != reset_period && (dac !== held_dac || sdo !== held_sdo || done !== held_done))
        fail($sformatf("moved with TEST_EN low in period %0d", period));
      if (edges >= 8 && edges <= LAST_EDGE) shifted[LAST_EDGE-edges] = sdo;
      if (done !== (edges >= LAST_EDGE)) fail($sformatf("done=%b after %0d edges", done, edges));
      if (edges >= LAST_EDGE) periods_done++;

      act(period, 101, 200);
    end

    garbage_on_comp = 1'b0;
    drop_period = NEVER;
    rise_period = NEVER;
    reset_period = NEVER;
    if (periods_done < HOLD_PERIODS) fail($sformatf("search not ended after %0d periods", MAX_PERIODS));

    // the tester's view against the plain scan
    want = expected_code(offset_na);
    if (shifted !== 6'(want)) fail($sformatf("shifted %b, expected %b (%0d)", shifted, 6'(want), want));
    if (dac !== 6'(want + 32)) fail($sformatf("final dac=%b, expected %b", dac, 6'(want + 32)));
    if (model_code != want + 32) fail($sformatf("model ended on %0d, scan on %0d", model_code - 32, want));

    // inside the range the code reads the balancing current within half a step
    error_na = LSB_NA * want + LSB_NA / 2 + offset_na;
    if (offset_na >= -16000 && offset_na <= 16000 && (error_na > LSB_NA / 2 || error_na < -LSB_NA / 2))
      fail($sformatf("code %0d reads %0d nA against a balance at %0d nA", want, error_na - offset_na, -offset_na));
  endtask

  // A search that never runs: TEST_EN never raised, or RST_N held low through the tester's clocks. SDO
  // stays low, so the tester reads c = 0 as from a good part, and only DONE low tells the two apart.
  task automatic dead_search(logic hold_reset);
    cases++;
    offset_na = 3000;
    garbage_on_comp = 1'b0;
    enter(1'b1, hold_reset);
    if (hold_reset) rst_n = 1'b0;
    for (int period = 1; period <= LAST_EDGE + HOLD_PERIODS; period++) begin
      tck = 1'b1;
      #100 tck = 1'b0;
      #1 check_model($sformatf("falling edge of period %0d", period));
      if (dac !== 6'd0 || sdo !== 1'b0 || done !== 1'b0)
        fail($sformatf("period %0d with no search: dac=%b sdo=%b done=%b", period, dac, sdo, done));
      #99;
    end
    rst_n = 1'b1;
  endtask

  int random_offset;
  int random_pauses = 0;
  int random_resets = 0;

  initial begin
    $timeformat(-9, 1, " ns", 0);
    drop_period = NEVER;
    rise_period = NEVER;
    reset_period = NEVER;

    // every code, from the middle of its interval
    scenario = "every code";
    for (int code = -32; code <= 31; code++) search(-LSB_NA * code - LSB_NA / 4, code % 2 != 0, 1'b0, 1'b1);

    // both sides of every step boundary and on it
    scenario = "step boundary";
    for (int code = -31; code <= 31; code++) begin
      search(-LSB_NA * code, 1'b1, 1'b0, 1'b1);
      search(-LSB_NA * code + 1, 1'b0, 1'b0, 1'b1);
      search(-LSB_NA * code - 1, 1'b1, 1'b0, 1'b1);
    end

    // ends of the range and beyond
    scenario = "range ends";
    search(16000, 1'b0, 1'b0, 1'b1);
    search(16001, 1'b0, 1'b0, 1'b1);
    search(40000, 1'b0, 1'b0, 1'b1);
    search(-15500, 1'b1, 1'b0, 1'b1);
    search(-15499, 1'b1, 1'b0, 1'b1);
    search(-15501, 1'b0, 1'b0, 1'b1);
    search(-40000, 1'b1, 1'b0, 1'b1);

    // garbage on COMP away from the decisions, both stale decisions
    scenario = "garbage on COMP";
    for (int code = -32; code <= 31; code += 3) begin
      search(-LSB_NA * code - 100, 1'b0, 1'b1, 1'b1);
      search(-LSB_NA * code - 400, 1'b1, 1'b1, 1'b1);
    end

    // clocks and decisions with TEST_EN low before the search
    scenario = "TEST_EN late";
    for (int period = 2; period <= 6; period++) begin
      rise_period = period;
      rise_ns = 150;
      search(-3300 + 1700 * period, period % 2 == 0, 1'b1, 1'b0);
    end

    // TEST_EN dropping after each number of edges, in each half of TCK
    scenario = "TEST_EN pause";
    for (int period = 1; period <= 14; period++)
      for (int half = 0; half < 2; half++) begin
        drop_period = period;
        drop_ns = half ? 150 : 50;
        rise_period = period + 1 + half + period % 3;
        rise_ns = half ? 30 : 170;
        search(-4300 - 700 * period, half, period % 2, 1'b1);
      end

    // reset after each number of edges, in each half of TCK
    scenario = "reset in the search";
    for (int period = 1; period <= 14; period++)
      for (int half = 0; half < 2; half++) begin
        reset_period = period;
        reset_ns = half ? 40 : 140;
        reset_offset = 2600 - 900 * period;
        search(-9100 + 1100 * period, half, period % 2, 1'b1);
      end

    // no search at all: SDO reads c = 0 and DONE stays low
    scenario = "TEST_EN never raised";
    dead_search(1'b0);
    scenario = "RST_N held low";
    dead_search(1'b1);

    // seeded random offsets, pauses and resets
    scenario = "random";
    for (int trial = 0; trial < RANDOM_SEARCHES; trial++) begin
      random_offset = random_range(-18000, 18000);
      if (random_range(0, 9) < 3) begin
        random_pauses++;
        drop_period = random_range(1, 14);
        drop_ns = clear_time();
        rise_period = drop_period + random_range(1, 4);
        rise_ns = clear_time();
      end
      if (random_range(0, 9) < 2) begin
        random_resets++;
        reset_period = random_range(1, 14);
        reset_ns = clear_time();
        reset_offset = random_range(-18000, 18000);
      end
      search(random_offset, random_range(0, 1), random_range(0, 1), 1'b1);
    end

    $display("random searches: %0d with a TEST_EN pause, %0d with a reset", random_pauses, random_resets);
    $display("cases = %0d", cases);
    $display("errors = %0d", errors);
    $finish;
  end

  // time limit on the whole run, far beyond the cases above
  initial begin
    #20_000_000;
    $display("ABORT: time limit reached");
    $fatal(1);
  end

endmodule
