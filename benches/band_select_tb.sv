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
  int          failures;
  int          cases;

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
      #(8.0e6 / khz[corner_now * 32 + range_now * 16 + code]);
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

  task automatic check_code(input string label, input logic [10:0] wanted);
    real best;
    real got;
    int  nearest;
    best = 1.0e9;
    nearest = 0;
    for (int k = 0; k < 16; k++)
      if (distance(table_count(corner_now, range_now, k), wanted) < best) begin
        best = distance(table_count(corner_now, range_now, k), wanted);
        nearest = k;
      end
    if ($isunknown(code)) begin
      fail($sformatf("%s: code unknown", label));
      return;
    end
    got = distance(table_count(corner_now, range_now, code), wanted);
    $display("%s %s: target %0d, code %0d (count %.1f), nearest %0d (count %.1f)",
             got <= best + 1.0 ? "pass" : "FAIL", label, wanted, code,
             table_count(corner_now, range_now, code), nearest,
             table_count(corner_now, range_now, nearest));
    if (got > best + 1.0) failures++;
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

  // Sets the table and target, and raises start a few ref periods after it was low.
  task automatic begin_search(input int corner, input int range_sel, input logic [10:0] wanted);
    cases++;
    start = 1'b0;
    repeat (3) @(posedge ref_clk);
    corner_now = corner;
    range_now = range_sel;
    target = wanted;
    start = 1'b1;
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

  // A rising edge of start begins the search; done must fall, then rise with the nearest code.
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

  // CASES
  initial begin
    bit          finished;
    int          which_corner;
    int          which_range;
    int          tried;
    logic [10:0] wanted;

    failures = 0;
    cases = 0;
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

    // a start pulse of one ref period begins a search as well
    cases++;
    start = 1'b0;
    repeat (3) @(posedge ref_clk);
    corner_now = 0;
    range_now = 1;
    target = between(0, 1, 7, 0.75);
    start = 1'b1;
    @(posedge ref_clk);
    start = 1'b0;
    wait_done(finished);
    if (!finished) begin
      fail("tt range 1 start pulse: no done");
    end else begin
      check_code("tt range 1 start pulse", target);
      check_hold("tt range 1 start pulse");
    end

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
