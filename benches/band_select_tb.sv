`timescale 1ns / 1fs

module band_select_tb;

  localparam real COUNTS_PER_KHZ = 3.2e-4;  // 128 periods of 40 ns, VCO over 16
  localparam real REF_PERIOD_NS = 40.0;
  localparam real REF_PHASE_NS = 17.3181;    // no common phase with any VCO period
  localparam real STARTUP_NS = 41.0;         // VCO start-up after en rises
  localparam int  SEARCH_LIMIT = 700;        // ref periods, five windows of 130 and margin
  localparam int  HOLD_PERIODS = 8;          // ref periods the result is watched after done

  // DUT
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        en;
  logic        ref_clk = 1'b0;
  logic        start;
  logic [10:0] target;
  logic [3:0]  code;
  logic        done;

  band_select dut (.*);

  // TABLES
  logic [31:0] khz [0:95];  // corner * 32 + range * 16 + code
  string       table_dir;
  int          corner_now;
  int          range_now;
  real         scale = 1.0;  // VCO over the table, for runs off the model
  int          failures;
  int          cases;
  int          windows;

  function automatic string corner_name(input int corner);
    case (corner)
      0: return "tt";
      1: return "ss_cold";
      default: return "ff_hot";
    endcase
  endfunction

  task automatic load_tables;
    logic [31:0] lines [0:31];
    string file;
    for (int corner = 0; corner < 3; corner++) begin
      file = {table_dir, "/vco_khz_", corner_name(corner), ".hex"};
      foreach (lines[i]) lines[i] = 'x;
      $readmemh(file, lines);
      foreach (lines[i]) begin
        if ($isunknown(lines[i]) || lines[i] == 0)
          $fatal(1, "%s: line %0d of 32 missing or zero", file, i);
        khz[corner * 32 + i] = lines[i];
      end
    end
  endtask

  function automatic real table_count(input int corner, input int range_sel, input int code_sel);
    return khz[corner * 32 + range_sel * 16 + code_sel] * COUNTS_PER_KHZ;
  endfunction

  // div_clk cycles in exactly 128 ref periods at the frequency the VCO runs at
  function automatic real window_count(input int code_sel);
    return table_count(corner_now, range_now, code_sel) * scale;
  endfunction

  function automatic logic [10:0] rounded(input real count);
    return $rtoi(count + 0.5);
  endfunction

  // A target a share of the way from code k's count down to code k + 1's.
  function automatic logic [10:0] between(input int corner, input int range_sel, input int k,
                                          input real share);
    return rounded(table_count(corner, range_sel, k) * (1.0 - share)
                   + table_count(corner, range_sel, k + 1) * share);
  endfunction

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // VCO
  // div_clk follows the code that the logic drives. Once en falls it ends its high phase
  // and stays low, and it restarts STARTUP_NS after en rises.
  logic vco_running = 1'b0;

  always @(en)
    if (en === 1'b1) vco_running <= #(STARTUP_NS) 1'b1;
    else             vco_running <= 1'b0;

  always begin
    if (vco_running !== 1'b1) begin
      div_clk = 1'b0;
      wait (vco_running === 1'b1);
    end else if ($isunknown(code)) begin
      failures++;
      $display("FAIL code unknown at %0t with the VCO running", $realtime);
      wait (!$isunknown(code) || vco_running !== 1'b1);
    end else begin
      #(8.0e6 / (khz[corner_now * 32 + range_now * 16 + code] * scale));
      if (vco_running === 1'b1 || div_clk) div_clk = ~div_clk;
    end
  end

  // REFERENCE
  initial begin
    #(REF_PHASE_NS);
    forever #(REF_PERIOD_NS / 2) ref_clk = ~ref_clk;
  end

  // CHECKS
  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  // WINDOW COUNTS
  // Every count the logic closes a window on is checked against the exact window length,
  // and kept by code until the next reset, for the decision check. A code counted twice
  // can read one count apart, so its least and greatest readings are kept beside the last.
  logic [10:0] measured [0:15];  // last reading, the one the decision uses
  logic [10:0] least [0:15];
  logic [10:0] greatest [0:15];
  bit          counted [0:15];

  always @(negedge dut.reset_n)
    foreach (counted[k]) counted[k] = 1'b0;

  always @(posedge div_clk)
    if (dut.window_end === 1'b1) begin
      windows++;
      if ($isunknown(dut.count) || $isunknown(dut.code)) begin
        fail($sformatf("window closed at %0t with an unknown count or code", $realtime));
      end else begin
        if (distance(dut.count, window_count(dut.code)) > 1.0)
          fail($sformatf("window of code %0d counted %0d, exact length %.2f", dut.code,
                         dut.count, window_count(dut.code)));
        if (!counted[dut.code] || dut.count < least[dut.code]) least[dut.code] = dut.count;
        if (!counted[dut.code] || dut.count > greatest[dut.code]) greatest[dut.code] = dut.count;
        measured[dut.code] = dut.count;
        counted[dut.code] = 1'b1;
      end
    end

  // The final code and a neighbour must both have been counted, and their readings must
  // straddle the target, or lie on the same side of it at an end of the bank. Of the two
  // last readings, the one nearer the target must be the code kept.
  task automatic check_code(input string label, input logic [10:0] wanted);
    int  pairs;
    int  other;
    real kept_distance;
    if ($isunknown(code)) begin
      fail($sformatf("%s: code unknown", label));
      return;
    end
    if (!counted[code]) begin
      fail($sformatf("%s: code %0d was never counted", label, code));
      return;
    end
    kept_distance = distance(measured[code], wanted);
    pairs = 0;
    for (int low = int'(code) - 1; low <= int'(code); low++) begin
      if (low < 0 || low > 14 || !counted[low] || !counted[low + 1]) continue;
      if (!(greatest[low] > wanted && least[low + 1] <= wanted)
          && !(low == 14 && greatest[15] > wanted)
          && !(low == 0 && least[0] <= wanted)) continue;
      pairs++;
      other = low == int'(code) ? low + 1 : low;
      $display("%s %s: target %0d, code %0d (count %0d, table %.1f), code %0d (count %0d)",
               kept_distance <= distance(measured[other], wanted) ? "pass" : "FAIL", label,
               wanted, code, measured[code], window_count(code), other, measured[other]);
      if (kept_distance > distance(measured[other], wanted)) failures++;
    end
    if (pairs == 0)
      fail($sformatf("%s: target %0d, code %0d, no counted neighbour on the far side", label,
                     wanted, code));
  endtask

  // Waits for done to rise, counting ref periods; false on a time-out.
  task automatic wait_done(output bit finished);
    finished = 1'b0;
    for (int period = 0; period < SEARCH_LIMIT && !finished; period++) begin
      @(posedge ref_clk);
      finished = done === 1'b1;
    end
  endtask

  // Watches code and done for HOLD_PERIODS after the search ends.
  task automatic check_hold(input string label);
    logic [3:0] final_code;
    final_code = code;
    repeat (HOLD_PERIODS) begin
      @(posedge ref_clk);
      if (done !== 1'b1 || code !== final_code) begin
        fail($sformatf("%s: result not held after done", label));
        return;
      end
    end
  endtask

  // Drops start for low_periods, in which done and code must hold, then sets the table
  // and target and raises start again.
  task automatic restart(input int corner, input int range_sel, input logic [10:0] wanted,
                         input int low_periods);
    logic       was_done;
    logic [3:0] was_code;
    cases++;
    was_done = done;
    was_code = code;
    start = 1'b0;
    repeat (low_periods) begin
      @(posedge ref_clk);
      if (was_done === 1'b1 && (done !== 1'b1 || code !== was_code))
        fail($sformatf("result not held while start was low, case %0d", cases));
    end
    corner_now = corner;
    range_now = range_sel;
    target = wanted;
    start = 1'b1;
  endtask

  task automatic begin_search(input int corner, input int range_sel, input logic [10:0] wanted);
    restart(corner, range_sel, wanted, 3);
  endtask

  // Waits for done, then checks the code and that it holds.
  task automatic end_search(input string label, input logic [10:0] wanted);
    bit finished;
    wait_done(finished);
    if (!finished) begin
      fail($sformatf("%s: no done within %0d ref periods", label, SEARCH_LIMIT));
      return;
    end
    check_code(label, wanted);
    check_hold(label);
  endtask

  // start rises after a finished search; done must fall, then rise with the nearer code.
  task automatic search(input int corner, input int range_sel, input logic [10:0] wanted,
                        input string kind);
    string label;
    label = $sformatf("%s range %0d %s", corner_name(corner), range_sel, kind);
    begin_search(corner, range_sel, wanted);
    repeat (2) @(posedge ref_clk);
    if (done !== 1'b0) fail($sformatf("%s: done still high after start", label));
    end_search(label, wanted);
  endtask

  // en or rst_n falls six times in one window and the search must start again by itself.
  // fall_ns and resume_ns place the gap against ref_clk (en falls fall_ns after a ref edge,
  // the VCO resumes resume_ns after one), which sets how far a window that ran on across
  // the gaps would be off: 18 and 1 ns lengthen it by about 17 ns a gap, 30 and 12 ns
  // shorten it by about 22 ns.
  task automatic interrupted(input int corner, input int range_sel, input logic [10:0] wanted,
                             input bit use_en, input int after_periods, input real fall_ns,
                             input real resume_ns);
    string label;
    string pin;
    real   rise_ns;
    pin = "rst_n";
    if (use_en) pin = "en";
    label = $sformatf("%s range %0d %s low 6 times from period %0d", corner_name(corner),
                      range_sel, pin, after_periods);
    rise_ns = resume_ns - STARTUP_NS;
    while (rise_ns < 0.0) rise_ns += REF_PERIOD_NS;
    begin_search(corner, range_sel, wanted);
    repeat (after_periods) @(posedge ref_clk);
    repeat (6) begin
      #(fall_ns);
      if (use_en) en = 1'b0;
      else        rst_n = 1'b0;
      repeat (2) @(posedge ref_clk);
      if (done !== 1'b0) fail($sformatf("%s: done high while held", label));
      #(rise_ns);
      if (use_en) en = 1'b1;
      else        rst_n = 1'b1;
      repeat (10) @(posedge ref_clk);
    end
    end_search(label, wanted);
  endtask

  // START HELD THROUGH EN
  // Rising en to the next fall, in ref periods: the settling period, every count window,
  // the decision after the first one, and a fall after done, which starts a new search.
  bit window_hit [0:4];  // en fell inside this count window

  function automatic int gap(input int index);
    case (index % 9)
      0: return 0;
      1: return 1;
      2: return 64;
      3: return 131;
      4: return 197;
      5: return 329;
      6: return 463;
      7: return 598;
      default: return 700;
    endcase
  endfunction

  // start stays high while en falls nine times at spread times and lengths; the search
  // must begin again by itself after each, and end within SEARCH_LIMIT of the last.
  task automatic scattered(input int corner, input int range_sel, input logic [10:0] wanted,
                           input int first);
    string label;
    real   fall_ns;
    real   low_ns;
    label = $sformatf("%s range %0d start held, en low at spread times from gap %0d",
                      corner_name(corner), range_sel, first);
    begin_search(corner, range_sel, wanted);
    for (int toggle = 0; toggle < 9; toggle++) begin
      fall_ns = 3.1 + 7.7 * ((first + toggle) % 5);
      low_ns = toggle % 3 == 0 ? 4.0 : toggle % 3 == 1 ? 55.0 : 730.0;
      repeat (gap(first + toggle)) @(posedge ref_clk);
      #(fall_ns);
      if (dut.busy === 1'b1 && dut.phase === 4'd0 && dut.edges > 1 && dut.step < 5)
        window_hit[dut.step] = 1'b1;
      en = 1'b0;
      #1;
      if (done !== 1'b0) fail($sformatf("%s: done high with en low", label));
      #(low_ns);
      en = 1'b1;
    end
    end_search(label, wanted);
  endtask

  // en and start rise together after en was low for low_ns, or start leads en by lead_ns
  task automatic with_enable(input int corner, input int range_sel, input logic [10:0] wanted,
                             input real low_ns, input real lead_ns);
    string label;
    label = $sformatf("%s range %0d start raised %.0f ns before en", corner_name(corner),
                      range_sel, lead_ns);
    cases++;
    start = 1'b0;
    @(posedge ref_clk);
    #(9.7);
    en = 1'b0;
    #(low_ns - lead_ns);
    corner_now = corner;
    range_now = range_sel;
    target = wanted;
    start = 1'b1;
    #(lead_ns);
    en = 1'b1;
    end_search(label, wanted);
  endtask

  // start falls and rises again inside a search. The search runs on and a second one
  // follows it, because the new level has not been answered, and done must not rise
  // between the two.
  task automatic dropped_inside(input int corner, input int range_sel, input logic [10:0] wanted);
    string label;
    real   raised_ns;
    real   periods;
    label = $sformatf("%s range %0d start low for 2 periods inside a search",
                      corner_name(corner), range_sel);
    begin_search(corner, range_sel, wanted);
    repeat (200) @(posedge ref_clk);
    start = 1'b0;
    repeat (2) @(posedge ref_clk);
    start = 1'b1;
    raised_ns = $realtime;

    // done is watched on every div_clk edge, so a one-cycle pulse is seen
    while (done !== 1'b1 && $realtime - raised_ns < 2 * SEARCH_LIMIT * REF_PERIOD_NS)
      @(posedge div_clk);
    if (done !== 1'b1) begin
      fail($sformatf("%s: no done within %0d ref periods", label, 2 * SEARCH_LIMIT));
      return;
    end

    // the first search had about 450 periods left, and the second takes about 650
    periods = ($realtime - raised_ns) / REF_PERIOD_NS;
    if (periods < 600.0)
      fail($sformatf("%s: done rose %.0f ref periods after start rose again", label, periods));
    check_code(label, wanted);
    check_hold(label);
  endtask

  // CASES
  initial begin
    int          which_corner;
    int          which_range;
    int          tried;
    logic [10:0] wanted;

    failures = 0;
    cases = 0;
    windows = 0;
    if (!$value$plusargs("tables=%s", table_dir)) table_dir = "rtl/tables";
    load_tables;
    corner_now = 0;
    range_now = 0;

    rst_n = 1'b0;
    en = 1'b1;
    start = 1'b0;
    target = '0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);

    for (int corner = 0; corner < 3; corner++)
      for (int range_sel = 0; range_sel < 2; range_sel++) begin

        // each half of every step
        for (int k = 0; k < 15; k++) begin
          search(corner, range_sel, between(corner, range_sel, k, 0.25),
                 $sformatf("code %0d upper half", k));
          search(corner, range_sel, between(corner, range_sel, k, 0.75),
                 $sformatf("code %0d lower half", k + 1));
        end

        // on a code's own count, where count > target turns, and midway between two codes
        for (int k = 0; k < 16; k += 5)
          search(corner, range_sel, rounded(table_count(corner, range_sel, k)),
                 $sformatf("on code %0d", k));
        for (int k = 6; k < 9; k++)
          search(corner, range_sel, between(corner, range_sel, k, 0.5),
                 $sformatf("midway %0d to %0d", k, k + 1));

        // beyond both ends of the bank, and the ends of the target port
        search(corner, range_sel, between(corner, range_sel, 0, -1.0), "above code 0");
        search(corner, range_sel, between(corner, range_sel, 14, 2.0), "below code 15");
        search(corner, range_sel, '1, "full-scale target");
        search(corner, range_sel, '0, "zero target");
      end

    // en and rst_n in each window. In the four trial windows the target lies 1.5 counts
    // from the midpoint of the tried code and the code below it, on the lower code's side,
    // so a window lengthened across the gaps would keep a bit that must go. In the last
    // window it lies a quarter step above code + 1, so a shortened count of code + 1 would
    // lose it.
    for (int window = 0; window < 5; window++) begin
      which_corner = window % 3;
      which_range = window % 2;
      tried = window == 0 ? 8 : window == 1 ? 12 : window == 2 ? 6 : window == 3 ? 11 : 5;
      if (window < 4) begin
        wanted = rounded((table_count(which_corner, which_range, tried - 1)
                          + table_count(which_corner, which_range, tried)) / 2 + 1.5);
        interrupted(which_corner, which_range, wanted, 1'b1, 130 * window + 30, 18.0, 1.0);
      end else begin
        wanted = between(which_corner, which_range, tried, 0.75);
        interrupted(which_corner, which_range, wanted, 1'b1, 130 * window + 30, 30.0, 12.0);
      end
      wanted = between(2 - which_corner, 1 - which_range, 13 - window, 0.25);
      interrupted(2 - which_corner, 1 - which_range, wanted, 1'b0, 130 * window + 30, 18.0, 1.0);
    end

    // start held high through en toggles, and raised with en
    for (int first = 0; first < 9; first += 2)
      scattered(first % 3, first % 2, between(first % 3, first % 2, 3 + first, 0.4), first);
    foreach (window_hit[window])
      if (!window_hit[window]) fail($sformatf("en never fell inside count window %0d", window));
    with_enable(0, 0, between(0, 0, 9, 0.5), 200.0, 0.0);
    with_enable(1, 1, between(1, 1, 2, 0.6), 1000.0, 0.0);
    with_enable(2, 0, between(2, 0, 12, 0.3), 200.0, 100.0);

    // start dropped for one ref period after done, and held high long after done
    for (int k = 0; k < 3; k++) begin
      restart(k, 1 - k % 2, between(k, 1 - k % 2, 4 + 3 * k, 0.55), 1);
      end_search($sformatf("%s range %0d start low one period", corner_name(k), 1 - k % 2),
                 between(k, 1 - k % 2, 4 + 3 * k, 0.55));
    end
    repeat (300) begin
      @(posedge ref_clk);
      if (done !== 1'b1) begin
        fail("done fell with start held high after the search");
        break;
      end
    end
    dropped_inside(1, 0, between(1, 0, 10, 0.45));

    // targets near mid-step, where either code can be the nearer by the measured counts
    for (int corner = 0; corner < 3; corner++)
      for (int range_sel = 0; range_sel < 2; range_sel++)
        for (int k = 0; k < 15; k++)
          for (real share = 0.35; share < 0.66; share += 0.1)
            search(corner, range_sel, between(corner, range_sel, k, share),
                   $sformatf("code %0d, %.2f of the step", k, share));

    // a VCO 3% off the model's table, with the table's targets
    for (int step = -1; step <= 1; step += 2) begin
      scale = 1.0 + 0.03 * step;
      for (int corner = 0; corner < 3; corner++)
        for (int range_sel = 0; range_sel < 2; range_sel++)
          for (int k = 0; k < 15; k++)
            for (real share = 0.35; share < 0.66; share += 0.3)
              search(corner, range_sel, between(corner, range_sel, k, share),
                     $sformatf("VCO at %.2f, code %0d, %.2f of the step", scale, k, share));
    end
    scale = 1.0;

    $display("windows = %0d", windows);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
