`timescale 1ns / 1ps

module band_select_reset_tb;

  localparam real DIV_HALF_NS = 3.3;
  localparam real REF_HALF_NS = 20.0;

  logic        div_clk = 1'b0;
  logic        clock_on = 1'b0;  // the VCO runs
  logic        ref_wave = 1'b0;
  logic        ref_known = 1'b0;  // ref_clk runs, else it is X
  wire         ref_clk;
  logic        rst_n;
  logic        en;
  logic        start;
  logic [10:0] target;
  logic        enable_only;      // en of the second instance, whose rst_n stays high
  logic [3:0]  code;
  logic        done;
  logic [3:0]  code_enable_only;
  logic        done_enable_only;
  int          unknown_outputs = 0;
  int          samples = 0;

  band_select by_reset (.div_clk, .rst_n, .en, .ref_clk, .start, .target, .code, .done);

  band_select by_enable (.div_clk, .rst_n(1'b1), .en(enable_only), .ref_clk, .start, .target,
                         .code(code_enable_only), .done(done_enable_only));

  // CLOCKS
  always begin
    wait (clock_on);
    #(DIV_HALF_NS) div_clk = ~div_clk;
  end

  always #(REF_HALF_NS) ref_wave = ~ref_wave;

  assign ref_clk = ref_known ? ref_wave : 1'bx;

  // Counts every output bit of both instances that is X or Z.
  task automatic sample;
    samples++;
    foreach (code[i]) begin
      if ($isunknown(code[i])) unknown_outputs++;
      if ($isunknown(code_enable_only[i])) unknown_outputs++;
    end
    if ($isunknown(done)) unknown_outputs++;
    if ($isunknown(done_enable_only)) unknown_outputs++;
  endtask

  task automatic sample_cycles(input int cycles);
    repeat (cycles) begin
      @(negedge div_clk);
      sample;
    end
  endtask

  initial begin
    // POWER-UP, INPUTS UNKNOWN, NO CLOCK
    rst_n = 1'bx;
    en = 1'bx;
    enable_only = 1'bx;
    start = 1'bx;
    target = 'x;
    #10;
    rst_n = 1'b0;
    enable_only = 1'b0;
    #10;
    sample;

    // CLOCK RUNNING, INPUTS UNKNOWN
    clock_on = 1'b1;
    sample_cycles(20);

    // INPUTS KNOWN, RESET HELD
    en = 1'b1;
    start = 1'b0;
    target = 11'd700;
    ref_known = 1'b1;
    sample_cycles(20);

    // RELEASE WITH KNOWN CONTROLS, TARGET AND REF_CLK UNKNOWN
    ref_known = 1'b0;
    target = 'x;
    rst_n = 1'b1;
    enable_only = 1'b1;
    sample_cycles(50);

    // A SEARCH, THEN RESET IN ITS MIDDLE WITH INPUTS UNKNOWN
    target = 11'd700;
    ref_known = 1'b1;
    start = 1'b1;
    sample_cycles(2000);

    // start held high after reset must have begun a search, which by now has left the
    // centre code, since a 151.5 MHz div_clk counts about 776 against a target of 700
    if (code === 4'b1000 || code_enable_only === 4'b1000)
      $display("error: no search after reset with start high, codes %b and %b", code,
               code_enable_only);
    start = 1'bx;
    target = 'x;
    en = 1'bx;
    rst_n = 1'b0;
    enable_only = 1'b0;
    #1;
    sample;
    sample_cycles(20);

    // CLOCK STOPPED WHILE EN IS LOW
    clock_on = 1'b0;
    #50;
    sample;

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
